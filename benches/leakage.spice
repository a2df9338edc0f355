pdboost dark leakage with enable low and 1.0 V held on vout
.include cells/pdboost.spice
.include benches/photodiode.spice

* light and enable profile: run, stop the clock, then go dark
.param irradiance=2.43 t_stop=300u t_dark=350u
xlight vpd 0 photodiode irradiance={irradiance} t_dark={t_dark}
vpin vpd vpd_pin 0
ben en_source 0 v = time < t_stop ? 0 : v(vpd)
ren en_source en 1k

xdut vpd_pin 0 vout en 0 pdboost
vhold vout 0 1.0


.control
* state left by a stopped clock
tran 200n 2.5m uic
meas tran stopped avg i(vhold) from=2m to=2.5m
let stopped_na = -1e9 * stopped

* operating point in the dark, no initial conditions
alterparam irradiance=0
alterparam t_stop=0
reset
tran 50n 500u
meas tran settled avg i(vhold) from=400u to=500u
let dc_na = -1e9 * settled

let both = vector(2)
let both[0] = tran1.stopped_na
let both[1] = dc_na
let current_na = vecmax(both)
echo "stopped_na = $&tran1.stopped_na"
echo "dc_na = $&dc_na"
echo "current_na = $&current_na"
.endc
.end
