pdboost stopped: en at vpd for as long as it takes, from its operating point
.include cells/pdboost.spice

* input: Vin through 1 kOhm beside 200 pF
vsource source 0 {-vdd}
rsource source vpd 1k
cinput vpd 0 200p
vpin vpd vpd_pin 0
ren vpd_pin en 10k

xdut vpd_pin 0 vout en 0 pdboost
rload vout 0 1meg

.control
* The transient starts from the operating point with en at vpd, the state of an en held low for as
* long as it takes. The 100 us after it let a latch left at a metastable point resolve.
save vout vpd_pin vpin#branch xdut.dp2
+ xdut.xaux.pa xdut.xaux.g2 xdut.xaux.wa xdut.xaux.bga
+ @m.xdut.xaux.xsupa.msky130_fd_pr__nfet_05v0_nvt[id] @m.xdut.xaux.xsdna.msky130_fd_pr__nfet_05v0_nvt[id]
+ @m.xdut.xaux.xsupb.msky130_fd_pr__nfet_05v0_nvt[id] @m.xdut.xaux.xsdnb.msky130_fd_pr__nfet_05v0_nvt[id]
+ @m.xdut.xaux.xuppa.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xaux.xdna.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xaux.xuppb.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xaux.xdnb.msky130_fd_pr__nfet_01v8[id]
tran 200n 100u
set filetype=binary
write stopped.raw

* aux-pump plates: pull-up and pull-down currents, start and drive-domain drivers together
let up_a = abs(@m.xdut.xaux.xsupa.msky130_fd_pr__nfet_05v0_nvt[id]) + abs(@m.xdut.xaux.xuppa.msky130_fd_pr__nfet_01v8_lvt[id])
let down_a = abs(@m.xdut.xaux.xsdna.msky130_fd_pr__nfet_05v0_nvt[id]) + abs(@m.xdut.xaux.xdna.msky130_fd_pr__nfet_01v8[id])
let up_b = abs(@m.xdut.xaux.xsupb.msky130_fd_pr__nfet_05v0_nvt[id]) + abs(@m.xdut.xaux.xuppb.msky130_fd_pr__nfet_01v8_lvt[id])
let down_b = abs(@m.xdut.xaux.xsdnb.msky130_fd_pr__nfet_05v0_nvt[id]) + abs(@m.xdut.xaux.xdnb.msky130_fd_pr__nfet_01v8[id])
let through_a = (up_a lt down_a) * up_a + (up_a ge down_a) * down_a
let through_b = (up_b lt down_b) * up_b + (up_b ge down_b) * down_b
meas tran through_a_mean avg through_a from=50u to=100u
meas tran through_b_mean avg through_b from=50u to=100u
let through = vector(2)
let through[0] = through_a_mean
let through[1] = through_b_mean
let through_na = 1e9 * vecmax(through)

* gate drive of the plate drivers that phase 1 holds off: pa's pull-ups and pb's pull-downs
let last = length(time) - 1
let drive = vector(4)
let drive[0] = v(xdut.xaux.wa)[last] - v(xdut.xaux.pa)[last]
let drive[1] = v(xdut.xaux.bga)[last] - v(xdut.xaux.pa)[last]
let drive[2] = v(xdut.xaux.g2)[last] - v(vpd_pin)[last]
let drive[3] = v(xdut.dp2)[last] - v(vpd_pin)[last]
let off_drive_v = vecmax(drive) * (vecmax(drive) gt 0)

* current drawn at the vpd pin
meas tran input_a avg vpin#branch from=50u to=100u
let input_ua = -1e6 * input_a
echo "through_na = $&through_na"
echo "off_drive_v = $&off_drive_v"
echo "input_ua = $&input_ua"
.endc
.end
