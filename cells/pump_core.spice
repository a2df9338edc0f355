* pdboost main pump with LC2

* Bootstrapped gate for one transfer switch
* The clamp Mc holds the gate on the body through both plate edges, so the gate is boosted from
* the body's on level. The key must fall before keyb rises, and keyb must fall no later than the
* key rises, because Mr ties the clamp gate to the body whenever the switch gate is high.
.subckt bootstrap_gate key keyb gate body cg_side=4.4
* about 5x the switch gate
Xcg key gate sky130_fd_pr__cap_mim_m3_1 w={cg_side} l={cg_side}
* 9 fF: clamp reaches kb coupling plus Vin above body, 1.82 V at Vin 0.50 V, so keep it small
Xcy keyb clamp sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* clamp and restore, in the body's well
Xmc gate clamp body body sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum L: a long channel couples the falling gate into clamp and pulls keyb below gnd
Xmr clamp gate body body sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends bootstrap_gate

* Bootstrapped gate for one cold-start switch
* As bootstrap_gate, with a wider LVT clamp. At ss 0 C and Vin 0.30 V the clamp's gate sits only
* about 0.38 V above the body, where an nfet_01v8 (w=0.42) passes 0.13 nA and left the switch gate
* about 0.15 V below its body when the key rose. The LVT passes 1.7 nA at w=0.42 and 7.7 nA at w=1.
.subckt cold_bootstrap_gate key keyb gate body
* 76 fF (65 fF with low MIM capacitance), about six times the gate with its wiring: the key swings
* only vaux, and with 41 fF the kick lost 0.12 V at low MIM capacitance and the start stalled near 0.55 V
Xcg key gate sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* 17 fF, about twice the clamp gate with its wiring, so the clamp still holds at low MIM capacitance
Xcy keyb clamp sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8

* LVT clamp, w=1: the slowest of ten mismatch samples passed 0.7 V at Vin 0.30 V at 935 us with
* w=0.42 and at 536 us with w=1. The restore stays nfet_01v8, which leaks less from the clamp gate.
Xmc gate clamp body body sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmr clamp gate body body sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends cold_bootstrap_gate

* LC2 shifter from a lifted phase pair to vdrv
* The pull-down on lower falls first whenever input rises, so buffered outputs
* follow the fall-before-rise order that the bootstrap gates need.
.subckt lc2_shifter vdrv gnd input inputb key keyb
* pull-downs
Xpd_lower lower input gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpd_upper upper inputb gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* latch, L=0.5 PMOS for leakage
Xpl_lower lower upper vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpl_upper upper lower vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* keepers hold the state once the lifted phases decay to gnd
Xkeep_lower lower upper gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xkeep_upper upper lower gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* keyb buffer, about 30 fF load
Xbn1 keyb_mid lower gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xbp1 keyb_mid lower vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xbn2 keyb keyb_mid gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xbp2 keyb keyb_mid vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* key buffer, about 150 fF load
Xkn1 key_mid upper gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xkp1 key_mid upper vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xkn2 key key_mid gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xkp2 key key_mid vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends lc2_shifter

.subckt pump_core vpd gnd vout vdrv vaux dp1 dp2 lq1 lq1b lq2 lq2b c1 c1b c2 c2b dq1 dq1b dq2 dq2b

* LC2
Xlc2_1 vdrv gnd lq1 lq1b k1 k1b lc2_shifter
Xlc2_2 vdrv gnd lq2 lq2b k2 k2b lc2_shifter

* flying capacitors, c1 (metal3) on the bottom plate, 83 units of 30 um (1.82 pF)
* 30 um is the largest unit that the kit's Magic procedure draws as asked.
Xfly_a1 ta1 ba1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=83
Xfly_a2 ta2 ba2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=83
Xfly_a3 ta3 ba3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=83
Xfly_b1 tb1 bb1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=83
Xfly_b2 tb2 bb2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=83
Xfly_b3 tb3 bb3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=83

* storage, 28 units of 30 um
Xstore vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28

* Bottom-plate drivers
* Pull-downs to vpd share one isolated well at vpd. Pull-ups to gnd each sit in their own
* well on the plate, so the gate sees 3 Vin falling to 2 Vin and no body effect.
Xdn_a1 ba1 dp1 vpd vpd sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xup_a1 gnd dp2 ba1 ba1 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xup_a2 gnd dp1 ba2 ba2 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xdn_a2 ba2 dp2 vpd vpd sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xdn_a3 ba3 dp1 vpd vpd sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xup_a3 gnd dp2 ba3 ba3 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xdn_b1 bb1 dp2 vpd vpd sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xup_b1 gnd dp1 bb1 bb1 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xup_b2 gnd dp2 bb2 bb2 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xdn_b2 bb2 dp1 vpd vpd sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xdn_b3 bb3 dp2 vpd vpd sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xup_b3 gnd dp1 bb3 bb3 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58


* Bootstrapped pull-ups
* The direct pull-up leaves its plate 60 to 80 mV short of gnd when v2 is low (ss 0 C, Vin 0.30 V).
* This one is kicked on the dq edge from the level the plate has reached by then, so it
* finishes the stroke with about 0.7 of the drive swing.
Xupb_a1 gnd gu_a1 ba1 ba1 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xbu_a1 dq2 dq2b gu_a1 ba1 bootstrap_gate
Xupb_a2 gnd gu_a2 ba2 ba2 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xbu_a2 dq1 dq1b gu_a2 ba2 bootstrap_gate
Xupb_a3 gnd gu_a3 ba3 ba3 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xbu_a3 dq2 dq2b gu_a3 ba3 bootstrap_gate
Xupb_b1 gnd gu_b1 bb1 bb1 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xbu_b1 dq1 dq1b gu_b1 bb1 bootstrap_gate
Xupb_b2 gnd gu_b2 bb2 bb2 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xbu_b2 dq2 dq2b gu_b2 bb2 bootstrap_gate
Xupb_b3 gnd gu_b3 bb3 bb3 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xbu_b3 dq1 dq1b gu_b3 bb3 bootstrap_gate

* Transfer switches, branch A
* 4 um: about 1.3 kOhm at tt with 0.9 V of boost
Xs0_a ta1 k1 gnd gnd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs1_a ta2 g1_a ta1 ta1 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs2_a ta3 g2_a ta2 ta2 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs3_a vout g3_a ta3 ta3 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xboot1_a k2 k2b g1_a ta1 bootstrap_gate
Xboot2_a k1 k1b g2_a ta2 bootstrap_gate
Xboot3_a k2 k2b g3_a ta3 bootstrap_gate

* Transfer switches, branch B
Xs0_b tb1 k2 gnd gnd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs1_b tb2 g1_b tb1 tb1 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs2_b tb3 g2_b tb2 tb2 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs3_b vout g3_b tb3 tb3 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xboot1_b k1 k1b g1_b tb1 bootstrap_gate
Xboot2_b k2 k2b g2_b tb2 bootstrap_gate
Xboot3_b k1 k1b g3_b tb3 bootstrap_gate

* Cold-start switches, keyed from vaux by LC1
* 1.5 um LVT: with 8 fF of extracted wiring on each gate, a 15 fF coupling gave only 0.41 V of drive
* from vaux 0.79 V at start (tt, Vin 0.30 V), and the start stalled near 0.5 V
Xcs0_a ta1 c1 gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
Xcs1_a ta2 cg1_a ta1 ta1 sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
Xcs2_a ta3 cg2_a ta2 ta2 sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
Xcs3_a vout cg3_a ta3 ta3 sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
Xcboot1_a c2 c2b cg1_a ta1 cold_bootstrap_gate
Xcboot2_a c1 c1b cg2_a ta2 cold_bootstrap_gate
Xcboot3_a c2 c2b cg3_a ta3 cold_bootstrap_gate
Xcs0_b tb1 c2 gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
Xcs1_b tb2 cg1_b tb1 tb1 sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
Xcs2_b tb3 cg2_b tb2 tb2 sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
Xcs3_b vout cg3_b tb3 tb3 sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
Xcboot1_b c1 c1b cg1_b tb1 cold_bootstrap_gate
Xcboot2_b c2 c2b cg2_b tb2 cold_bootstrap_gate
Xcboot3_b c1 c1b cg3_b tb3 cold_bootstrap_gate

.ends pump_core
