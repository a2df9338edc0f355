pdboost start-up from dark to full light into 50 pF and 1 MOhm
.include cells/pdboost.spice
.include benches/photodiode.spice

* photodiode stepped from dark to 2.43 mW/cm2 (15 uA) at t = 0 with a 1 us edge
xlight vpd 0 photodiode irradiance=2.43 t_light=1n t_edge=1u
vpin vpd vpd_pin 0

xdut vpd_pin 0 vout 0 0 pdboost
rload vout 0 1meg
cload vout 0 50p

.control
save vout vpd vpin#branch
* the row needs only the crossing, so the run ends there
stop when v(vout) > 0.91
tran 50n 350u uic
set filetype=binary
write full_light.raw vout vpd vpin#branch
.endc
.end
