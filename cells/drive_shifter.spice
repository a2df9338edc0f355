* Input-domain phases shifted to the drive domain (vpd to v2)
.subckt drive_shifter vpd gnd v2 p1 p1b p2 p2b q1 q1b q2 q2b dp1 dp2 dq1 dq1b dq2 dq2b

* p1 shifter
* Each node is pulled up through two PMOS in series, one gated by the input of its own
* NMOS and one by the other node. With the input high that PMOS sees only 2 Vin and the
* NMOS wins at every corner, and with the input low it sees 3 Vin, so both edges are fast.
* The pull-downs are native, because their gates see only Vin: w=1 l=4 gives 0.46 uA at
* ss 0 C and 0.30 V and flips the latch from v2 of about 0.45 V up.
* Outputs follow high_ through two inverters. They fall one latch stage earlier than they
* rise, which widens the dp1/dp2 gap, and p and q see the same path, so the nesting holds.
* First inverters are l=0.5 to limit crowbar current while the latch nodes move.
Xpull_high_p1 high_p1 p1b vpd vpd sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgate_high_p1 gate_high_p1 p1b v2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcross_high_p1 high_p1 low_p1 gate_high_p1 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpull_low_p1 low_p1 p1 vpd vpd sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgate_low_p1 gate_low_p1 p1 v2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcross_low_p1 low_p1 high_p1 gate_low_p1 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* dp stages are six times the dq stages, matching 120 fF against 20 fF
Xinv_dp1_a_up dp1_mid high_p1 v2 v2 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv_dp1_a_down dp1_mid high_p1 vpd vpd sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xinv_dp1_out_up dp1 dp1_mid v2 v2 sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xinv_dp1_out_down dp1 dp1_mid vpd vpd sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* Start assist
* Until v2 is high enough for the latch, these natives make dp1 follow p1 between vpd and gnd,
* so the aux pump's start gates move. Once v2 is up the upper one is reversed and off, and
* both only add to the output stage's own edges. The upper one sits on the substrate, so it has
* no body effect while dp1 is below gnd.
* l=8: at l=2 the upper one drew 146 nA from gnd into dp1 at ff 70 C while dp1 sat at vpd, its
* source forward-biased to the substrate, and both leaked into dp1 from v2 while it was high.
Xassist_dp1_up gnd p1 dp1 gnd sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xassist_dp1_down dp1 p1b vpd vpd sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The latch cannot flip while v2 is under about 0.2 V, and dp1_mid then sat at v2 and held the
* output NMOS on, so dp1 rose only to 0.1 V below gnd. This chain of four w=0.42 l=1 natives pulls
* dp1_mid down with p1. Once v2 is up it leaks 12 nA from v2 at ff 70 C while dp1_mid is high.
Xassist_mid1_1 dp1_mid p1 mid1_a vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xassist_mid1_2 mid1_a p1 mid1_b vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xassist_mid1_3 mid1_b p1 mid1_c vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xassist_mid1_4 mid1_c p1 vpd vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* p2 shifter
Xpull_high_p2 high_p2 p2b vpd vpd sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgate_high_p2 gate_high_p2 p2b v2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcross_high_p2 high_p2 low_p2 gate_high_p2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpull_low_p2 low_p2 p2 vpd vpd sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgate_low_p2 gate_low_p2 p2 v2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcross_low_p2 low_p2 high_p2 gate_low_p2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_dp2_a_up dp2_mid high_p2 v2 v2 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv_dp2_a_down dp2_mid high_p2 vpd vpd sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xinv_dp2_out_up dp2 dp2_mid v2 v2 sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xinv_dp2_out_down dp2 dp2_mid vpd vpd sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xassist_dp2_up gnd p2 dp2 gnd sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xassist_dp2_down dp2 p2b vpd vpd sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xassist_mid2_1 dp2_mid p2 mid2_a vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xassist_mid2_2 mid2_a p2 mid2_b vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xassist_mid2_3 mid2_b p2 mid2_c vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xassist_mid2_4 mid2_c p2 vpd vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* q1 shifter
Xpull_high_q1 high_q1 q1b vpd vpd sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgate_high_q1 gate_high_q1 q1b v2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcross_high_q1 high_q1 low_q1 gate_high_q1 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpull_low_q1 low_q1 q1 vpd vpd sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgate_low_q1 gate_low_q1 q1 v2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcross_low_q1 low_q1 high_q1 gate_low_q1 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* dq1 and dq1b from cross-coupled NORs, so each rises only after the other has fallen.
* The clock lift needs this order, because its clamps are keyed by the partner node.
* Series pull-ups are four times the pull-down width, because two PMOS share each path.
* They are l=1: at l=0.35 the off pull-ups of both dq shifters drew 125 nA from v2 at ff 70 C.
Xnor_dq1_up1 dq1_stack low_q1 v2 v2 sky130_fd_pr__pfet_01v8_lvt w=1.68 l=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xnor_dq1_up2 dq1 dq1b dq1_stack v2 sky130_fd_pr__pfet_01v8_lvt w=1.68 l=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xnor_dq1_down1 dq1 low_q1 vpd vpd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnor_dq1_down2 dq1 dq1b vpd vpd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnor_dq1b_up1 dq1b_stack high_q1 v2 v2 sky130_fd_pr__pfet_01v8_lvt w=1.68 l=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xnor_dq1b_up2 dq1b dq1 dq1b_stack v2 sky130_fd_pr__pfet_01v8_lvt w=1.68 l=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xnor_dq1b_down1 dq1b high_q1 vpd vpd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnor_dq1b_down2 dq1b dq1 vpd vpd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* q2 shifter
Xpull_high_q2 high_q2 q2b vpd vpd sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgate_high_q2 gate_high_q2 q2b v2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcross_high_q2 high_q2 low_q2 gate_high_q2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpull_low_q2 low_q2 q2 vpd vpd sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgate_low_q2 gate_low_q2 q2 v2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcross_low_q2 low_q2 high_q2 gate_low_q2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* dq2 and dq2b from cross-coupled NORs, so each rises only after the other has fallen.
* The clock lift needs this order, because its clamps are keyed by the partner node.
* Series pull-ups are four times the pull-down width, because two PMOS share each path, and l=1.
Xnor_dq2_up1 dq2_stack low_q2 v2 v2 sky130_fd_pr__pfet_01v8_lvt w=1.68 l=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xnor_dq2_up2 dq2 dq2b dq2_stack v2 sky130_fd_pr__pfet_01v8_lvt w=1.68 l=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xnor_dq2_down1 dq2 low_q2 vpd vpd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnor_dq2_down2 dq2 dq2b vpd vpd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnor_dq2b_up1 dq2b_stack high_q2 v2 v2 sky130_fd_pr__pfet_01v8_lvt w=1.68 l=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xnor_dq2b_up2 dq2b dq2 dq2b_stack v2 sky130_fd_pr__pfet_01v8_lvt w=1.68 l=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xnor_dq2b_down1 dq2b high_q2 vpd vpd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnor_dq2b_down2 dq2b dq2 vpd vpd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends drive_shifter
