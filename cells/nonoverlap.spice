* Plate and transfer phases decoded from four ring taps
.subckt nonoverlap vpd gnd osc p1 p1b p2 p2b q1 q1b q2 q2b tap1 tap2 tap3

* Tap complements
* PMOS are stacked pairs of l=0.35, which pull up fast enough at ss 0 C; l=0.5 is ten times weaker there.
* Pull-downs are nfet_05v0_nvt. At ss 0 C and 0.30 V a w=0.42 native passes hundreds of times the
* current of an lvt NMOS, which left the lvt decode several us late a stage and lost q2 above about
* 20 kHz. The native does not turn off at Vgs = 0, but its leak (1 to 6 nA at ff 70 C) is far below
* the PMOS it fights.
* A skewed switching point moves the p edges (rising taps) and q edges (falling taps) in opposite
* directions and eats the nesting margin. The natives are native-heavy at ss 0 C and PMOS-heavy at
* ff 70 C, so the complements take l=4 and the NORs l=2 to split the skew between the two corners.
Xinv_osc_up inv_osc osc gnd gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_osc_up_2 osc_b osc inv_osc gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_osc_down osc_b osc vpd vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_tap1_up inv_tap1 tap1 gnd gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_tap1_up_2 tap1_b tap1 inv_tap1 gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_tap1_down tap1_b tap1 vpd vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_tap2_up inv_tap2 tap2 gnd gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_tap2_up_2 tap2_b tap2 inv_tap2 gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_tap2_down tap2_b tap2 vpd vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_tap3_up inv_tap3 tap3 gnd gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_tap3_up_2 tap3_b tap3 inv_tap3 gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_tap3_down tap3_b tap3 vpd vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Phase decode, each a NOR of one tap and one complement
Xnor_p1_up_a nor_p1 osc_b gnd gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnor_p1_up_b p1_raw tap3 nor_p1 gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnor_p1_down_a p1_raw osc_b vpd vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnor_p1_down_b p1_raw tap3 vpd vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnor_p2_up_a nor_p2 osc gnd gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnor_p2_up_b p2_raw tap3_b nor_p2 gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnor_p2_down_a p2_raw osc vpd vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnor_p2_down_b p2_raw tap3_b vpd vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnor_q1_up_a nor_q1 tap1 gnd gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnor_q1_up_b q1_raw tap2_b nor_q1 gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnor_q1_down_a q1_raw tap1 vpd vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnor_q1_down_b q1_raw tap2_b vpd vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnor_q2_up_a nor_q2 tap1_b gnd gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnor_q2_up_b q2_raw tap2 nor_q2 gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnor_q2_down_a q2_raw tap1_b vpd vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnor_q2_down_b q2_raw tap2 vpd vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Output buffers, w=1 native for the 16 um shifter inputs
Xinv_p1b_up inv_p1b p1_raw gnd gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_p1b_up_2 p1b p1_raw inv_p1b gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_p1b_down p1b p1_raw vpd vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_p1_up inv_p1 p1b gnd gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_p1_up_2 p1 p1b inv_p1 gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_p1_down p1 p1b vpd vpd sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv_p2b_up inv_p2b p2_raw gnd gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_p2b_up_2 p2b p2_raw inv_p2b gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_p2b_down p2b p2_raw vpd vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_p2_up inv_p2 p2b gnd gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_p2_up_2 p2 p2b inv_p2 gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_p2_down p2 p2b vpd vpd sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv_q1b_up inv_q1b q1_raw gnd gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_q1b_up_2 q1b q1_raw inv_q1b gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_q1b_down q1b q1_raw vpd vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_q1_up inv_q1 q1b gnd gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_q1_up_2 q1 q1b inv_q1 gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_q1_down q1 q1b vpd vpd sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv_q2b_up inv_q2b q2_raw gnd gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_q2b_up_2 q2b q2_raw inv_q2b gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_q2b_down q2b q2_raw vpd vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_q2_up inv_q2 q2b gnd gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_q2_up_2 q2 q2b inv_q2 gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_q2_down q2 q2b vpd vpd sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends nonoverlap
