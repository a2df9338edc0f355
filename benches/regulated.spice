pdboost regulated mode at loads of 0.25, 2 and 0.05 uA and a load step after a long hold, from every node at 0 V
.include cells/pdboost.spice

* load steps and the windows that measure.report reads
.param t_2u=450u t_0u05=550u t_step=1.6m t_end=1.7m t_edge=20n
.param from_0u25=300u to_0u25=450u from_2u=470u to_2u=550u from_0u05=650u to_0u05=1.6m
.csparam t_end={t_end}

* input: Vin through 1 kOhm beside 200 pF
vsource source 0 {-vdd}
rsource source vpd 1k
cinput vpd 0 200p
vpin vpd vpd_pin 0

* reg on vout through an ammeter, which reads the regulator's supply
xdut vpd_pin 0 vout 0 reg_pin pdboost
vreg vout reg_pin 0

cload vout 0 50p
vload vout load 0
iload load 0 pwl(0 0.25u {t_2u} 0.25u {t_2u + t_edge} 2u {t_0u05} 2u {t_0u05 + t_edge} 0.05u
+ {t_step} 0.05u {t_step + t_edge} 2u)

.control
save vout vpd xdut.osc vpin#branch vload#branch vreg#branch
tran 200n $&t_end uic
set filetype=binary
write regulated.raw vout vpd xdut.osc vpin#branch vload#branch vreg#branch
.endc
.end
