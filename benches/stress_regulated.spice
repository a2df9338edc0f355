pdboost device stress in regulated mode at Vin 0.50 V with no load
.include cells/pdboost.spice

* input: Vin through 1 kOhm beside 200 pF, no load on vout, from every node at 0 V
vsource source 0 {-vdd}
rsource source vpd 1k
cinput vpd 0 200p
xdut vpd 0 vout 0 reg pdboost

* reg on gnd while vout rises to its free-running level, then joined to vout at t_join
* The ground switch opens at 0.3 of the mode edge and the join closes at 0.7, so vout is never shorted to gnd.
.param t_join=300u
vmode mode 0 pwl(0 0 {t_join} 0 {t_join + 20n} 1)
sground reg 0 0 mode ground
sjoin vout reg mode 0 join
.model ground sw vt=-0.3 ron=1 roff=1e12
.model join sw vt=0.7 ron=1 roff=1e12

* scan window: 50 cycles from 10 us before the join to the end of the run
* The clock holds once the regulator sees vout above its band, so the last 50 cycles of xdut.osc would all
* fall before the join. This bench clock takes its place in the stress scan.
vscan scan 0 pulse(0 1 {t_join - 10u} 0.5u 0.5u 2u 5u)
.save v(scan)

.control
tran 50n 542u 250u uic
set filetype=binary
write stress.raw
.endc
.end
