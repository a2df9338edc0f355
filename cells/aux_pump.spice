* aux_pump: inverting stage and two boosting stages in antiphase branches, taps v2 and vaux

* Bootstrapped gate of a plate pull-up
* The clamp holds the gate on its plate while keyb is high, so the key's rising edge lifts
* the gate about 0.8 of the drive swing above the plate's low level.
.subckt aux_pullup_gate key keyb gate plate
* 40 fF, five times the pull-up gate
Xcg key gate sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 
* 9 fF: the clamp gate rises 0.7 of the swing above the plate's high level
Xcy keyb clamp sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* clamp and restore, in the plate's well
Xmc gate clamp plate plate sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xmr clamp gate plate plate sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends aux_pullup_gate

.subckt aux_pump vpd gnd en p1 p1b p2 p2b dp1 dp2 v2 vaux

* Node levels in Vin, phase 1 / phase 2 (dp1 high / dp2 high)
* pa -1/0, pb 0/-1, ta1 0/1, ta2 2/1, ta3 2/3, tb1 1/0, tb2 1/2, tb3 3/2
* ja 0/2, jb 2/0, ha 0/3, hb 3/0, ka 3/1, kb 1/3
* wa -1/1, wb 1/-1, na -1/2, nb 2/-1; g1 0/-3 and g2 -3/0 once v2 is up
* Every switch gate swings between two pump nodes, so no device spans more than 3 Vin.

* Flying capacitors
* pa carries Ca1, Ca3 and Cb2; pb the others.
* 28 pF: carries the v2 and vaux charge. The gate charge that the drive domain takes from v2 every
* cycle sags v2 by about that charge over this capacitance; 20 pF left v2 at 0.636 V at fast_hot,
* and 25 pF left vaux 1 mV short of 1.0 V there at the 269 kHz clock.
Xca1 ta1 pa sky130_fd_pr__cap_mim_m3_1 w=118.1 l=118.1
Xca2 ta2 pb sky130_fd_pr__cap_mim_m3_1 w=118.1 l=118.1
* 8 pF: carries the vaux charge only
Xca3 ta3 pa sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1
Xcb1 tb1 pb sky130_fd_pr__cap_mim_m3_1 w=118.1 l=118.1
Xcb2 tb2 pa sky130_fd_pr__cap_mim_m3_1 w=118.1 l=118.1
Xcb3 tb3 pb sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1

* Storage, 5 pF each
* LC1's key edges and the drive shifter's edges draw from these, and v2 sets every drive-domain swing.
* A dp edge takes about 0.3 pC, which dips v2 by 50 to 70 mV.
Xcv2 v2 gnd sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Xcvaux vaux gnd sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* Transfer switches, branch a
* PMOS are l=1: at l=0.35 they leak 160 nA/um with no drive at ff 70 C.
* w=4 settles t2, t3, v2 and vaux within 0.3 us of an edge at tt, 0.40 V.
* t1 to t2 has no LVT switch. Its gate would come from h, which flips only after the plates have
* moved, so at each edge it shorted Ca2's rising top plate back into Ca1's falling one (a quarter of
* the pump's power at tt). The dp-keyed natives below carry that transfer alone.
* The v2 taps are keyed by dp1b and dp2b for the same reason: j flips late and let v2 run back into t2.
Xs0a ta1 jb gnd gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs2a ta2 ha ta3 ta3 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs3a ta3 ka vaux vaux sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsva ta2 dp1b v2 v2 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Transfer switches, branch b
Xs0b tb1 ja gnd gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs2b tb2 hb tb3 tb3 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs3b tb3 kb vaux vaux sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsvb tb2 dp2b v2 v2 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Native switches, first and second stage
* From 0 V every top plate follows its bottom plate down to vpd, so the LVT switches see almost
* no drive. The n set, keyed by dp1 and dp2, swings up to gnd from the first cycle and seeds the
* pump, and n1 stays the t1-to-t2 switch once v2 is up. The m set takes its gates from the start
* gates below: each is about Vin above its lower node when on and Vin below it when off.
* Copies of the kit's w=1 l=2 bin, 0.72 uA each at ss 0 C and 0.30 V. n1 and m1 are four
* (2.9 uA against 1.34 uA to move 28 pF by Vin in a quarter period at 40 kHz). n0 and m0 are
* eight, because t1's whole charge passes them before s0 has any drive; four slowed the start.
Xn0a ta1 dp1 gnd gnd sky130_fd_pr__nfet_05v0_nvt w=1 l=2 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn1a ta2 dp2 ta1 ta1 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn0b tb1 dp2 gnd gnd sky130_fd_pr__nfet_05v0_nvt w=1 l=2 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn1b tb2 dp1 tb1 tb1 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xm0a ta1 wb gnd gnd sky130_fd_pr__nfet_05v0_nvt w=1 l=2 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xm1a ta2 na ta1 ta1 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xm0b tb1 wa gnd gnd sky130_fd_pr__nfet_05v0_nvt w=1 l=2 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xm1b tb2 nb tb1 tb1 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Gate inverters
* Each NMOS is native, because at start its rails are within Vin of each other. Once pumping
* it sees 2 to 3 Vin when on and at least Vin below its source when off.
* Small devices: each inverter drives one switch gate of about 40 fF in a quarter period of microseconds.
* The natives are the smallest bin, w=0.42 l=1. At w=1 l=8 their gates, switched every cycle
* from the pump nodes, cost 15 mV of vaux at tt.
* The h and k PMOS are l=1 because their gate sits at their source for a whole phase. At l=0.35
* the four drew about 100 nA from t3 at ff 70 C, most of vaux's load there.

* j, rails t1 and the other branch's t2
Xjna ja jb ta1 ta1 sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xjpa ja jb tb2 tb2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xjnb jb ja tb1 tb1 sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xjpb jb ja ta2 ta2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* h, rails t1 and t3
Xhna ha jb ta1 ta1 sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xhpa ha jb ta3 ta3 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhnb hb ja tb1 tb1 sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xhpb hb ja tb3 tb3 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* k, rails t2 and the other branch's t3
Xkna ka ha ta2 ta2 sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xkpa ka ja tb3 tb3 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xknb kb hb tb2 tb2 sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xkpb kb jb ta3 ta3 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Bottom-plate drivers, drive domain
* Pull-downs sit in the vpd well, each pull-up in a well on its plate.
* w=4 brings the 64 pF plate within 15 mV of its rail 0.3 us after the edge at tt, 0.40 V.
Xdna pa dp1 vpd vpd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xuppa gnd bga pa pa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbga dp2 dp1 bga pa aux_pullup_gate
Xdnb pb dp2 vpd vpd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xuppb gnd bgb pb pb sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbgb dp1 dp2 bgb pb aux_pullup_gate

* Native start drivers
* Pull-downs: before v2 exists dp1 and dp2 swing vpd to gnd and g1 and g2 follow them, so these
* natives get Vin of drive. Once v2 is up the clamps hold the high level at gnd and the low level
* falls about 2 Vin below vpd, where a native leaks picoamps.
* Pull-ups: once the other plate has fallen, w is joined to this plate's first top plate, which
* rides on the plate. The gate then stays one capacitor voltage (about Vin) above the plate through
* the whole stroke and the plate reaches gnd, which no gate at a fixed level could do at start.
* The own phase returns w to the plate, and so does the plate's own start pull-down gate: with dp1
* and dp2 still short of gnd before v2 exists, a plate at gnd kept its pull-up on against its
* pull-down for whole cycles in mismatch samples at ss 0 C.
* Eight copies of w=1 l=2: 5.8 uA at ss 0 C and 0.30 V against 3.1 uA to move 64 pF by Vin in a
* quarter period at 40 kHz
Xsdna pa g1 vpd vpd sky130_fd_pr__nfet_05v0_nvt w=1 l=2 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsupa gnd wa pa pa sky130_fd_pr__nfet_05v0_nvt w=1 l=2 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsdnb pb g2 vpd vpd sky130_fd_pr__nfet_05v0_nvt w=1 l=2 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsupb gnd wb pb pb sky130_fd_pr__nfet_05v0_nvt w=1 l=2 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Start gates
* Each PMOS joins its gate to a top plate while the other phase is high. The native returns it to
* the plate in its own phase, and is the stronger, so the gate is at the plate whenever this
* phase is high, whatever the top plates do at start.
* Each drives two native gates of about 50 fF, so minimum sizes do.
* w: plate pull-ups and the other branch's first switch
Xwpa wa dp2b ta1 ta1 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwna wa dp1 pa pa sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwpb wb dp1b tb1 tb1 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwnb wb dp2 pb pb sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwsa wa dp2 ta1 wa sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwsb wb dp1 tb1 wb sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwia wa g1 pa pa sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwib wb g2 pb pb sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* n: second switches
Xnpa na dp2b tb2 tb2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnna na dp1 pa pa sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnpb nb dp1b ta2 ta2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnnb nb dp2 pb pb sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Complements of dp1 and dp2 for the start gates
* Native pull-downs, so they follow at start; l=0.5 PMOS leak 10 nA at ff 70 C.
* The natives are l=8, because with dp low they sit at Vgs = 0 and draw from v2 (4 nA at ff 70 C).
Xdp1b_up dp1b dp1 v2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xdp1b_down dp1b dp1 vpd vpd sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdp2b_up dp2b dp2 v2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xdp2b_down dp2b dp2 vpd vpd sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Pull-down gates, coupled from dp1 and dp2 and clamped to gnd
* 125 fF, about two and a half times the native gates on each
* The clamps are w=1 l=25, whose leakage at ff 70 C (1.2 nA) is close to that of w=0.42 l=8, so a
* gate held below gnd creeps back no faster.
Xcg1 dp1 g1 sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
Xcg2 dp2 g2 sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
Xkg1 gnd g1 g1 g1 sky130_fd_pr__nfet_05v0_nvt w=1 l=25 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xkg2 gnd g2 g2 g2 sky130_fd_pr__nfet_05v0_nvt w=1 l=25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Held phase, en at vpd
* Once the ring stops, v2 decays and g2 loses its coupled off level, so its clamp would return it to
* gnd and pb's start pull-down would turn on against its pull-up. enb clamps g2 to vpd through a
* native diode, which stays reversed while g2 sits below vpd in running, and lifts wb so that pb's
* start pull-up holds pb at gnd. Phase 1 needs nothing more: g1 rests at gnd and wa on pa.
* enb's native is l=8 against its w=1 l=1 PMOS, so enb reaches gnd at ss 0 C and 0.30 V. The wb
* pull-up sits in the vpd well, because wb swings from vpd to Vin above gnd.
Xenb_up enb en gnd gnd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xenb_down enb en vpd vpd sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhold_g2 g2 g2 hold_diode g2 sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhold_g2_switch hold_diode enb vpd vpd sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhold_wb gnd enb wb vpd sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends aux_pump
