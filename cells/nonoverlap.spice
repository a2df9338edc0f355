* Plate and transfer phases decoded from four ring taps

* Native pull-downs
* The kit models a w=0.42 native only up to l=1, so the longer pull-downs are chains of l=1 devices.
* An inverter on a chain of four switches 30 to 42 mV below one on the unbinned w=0.42 l=4, and the
* chain has less than half the gate of a w=1 l=4.
.subckt native_chain4 drain gate source body
X1 drain gate n1 body sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
X2 n1 gate n2 body sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
X3 n2 gate n3 body sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
X4 n3 gate source body sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends native_chain4

.subckt native_chain2 drain gate source body
X1 drain gate n1 body sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
X2 n1 gate source body sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends native_chain2

.subckt nonoverlap vpd gnd osc p1 p1b p2 p2b q1 q1b q2 q2b tap1 tap2 tap3

* Tap complements
* PMOS are stacked pairs of l=0.35, which pull up fast enough at ss 0 C; l=0.5 is ten times weaker there.
* tap3's complement is stronger: p2 falls through it while p1 rises straight from osc, and at ss 0 C
* and 0.30 V one pair left 0.86 us between them against 2.2 us on the other edge; the drive shifter then
* moved dp1 and dp2 together and v2 sagged from 0.54 to 0.46 V. Four pairs fixed that but made p2 fall a
* ring edge early at ff 70 C, where q2 then fell after it. Three upper and two lower PMOS: Vout 0.7 V at
* 700 us at ss 0 C, 0.30 V, and q edges at least 1.4 % of the period inside p at the ff crossings.
* Pull-downs are natives. At ss 0 C and 0.30 V a native passes hundreds of times the current of an lvt
* NMOS, which left the lvt decode several us late a stage and lost q2 above about 20 kHz. The native does
* not turn off at Vgs = 0, but its leak is far below the PMOS it fights.
Xinv_osc_up inv_osc osc gnd gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_osc_up_2 osc_b osc inv_osc gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_osc_down osc_b osc vpd vpd native_chain4
Xinv_tap1_up inv_tap1 tap1 gnd gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_tap1_up_2 tap1_b tap1 inv_tap1 gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_tap1_down tap1_b tap1 vpd vpd native_chain4
Xinv_tap3_up inv_tap3 tap3 gnd gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=3 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_tap3_up_2 tap3_b tap3 inv_tap3 gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_tap3_down tap3_b tap3 vpd vpd native_chain4

* Phase decode, each a NOR of two taps or complements
* q1 spans three ring edges (tap1 falling to tap3 rising) and falls with p1, one edge before p2 rises.
* q2 spans two (tap1 rising to tap2 rising), as q1 and q2 both did before.
* A three-edge q2 was tried and dropped. A q window that ends one edge before the next p rises pairs a
* rising tap with a falling one, and at ss 0 C the decode sees falling taps about a ring edge late, since
* their PMOS only pull up once the tap is near vpd. With three-edge windows on both phases q2's dead time
* in the converter was 50 ns at slow_cold. q2 ends two edges before p1 rises, on taps of the same sense,
* so its dead time tracks.
* The q1 and p2 pull-downs are chains of two, so that q1 falls a little earlier and p2 rises a little
* later. At ff 70 C the PMOS are strong and the decode otherwise shortens the edge between them.
Xnor_p1_up_a nor_p1 osc_b gnd gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnor_p1_up_b p1_raw tap3 nor_p1 gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnor_p1_down_a p1_raw osc_b vpd vpd native_chain4
Xnor_p1_down_b p1_raw tap3 vpd vpd native_chain4
Xnor_p2_up_a nor_p2 osc gnd gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnor_p2_up_b p2_raw tap3_b nor_p2 gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnor_p2_down_a p2_raw osc vpd vpd native_chain2
Xnor_p2_down_b p2_raw tap3_b vpd vpd native_chain2
Xnor_q1_up_a nor_q1 tap1 gnd gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnor_q1_up_b q1_raw tap3 nor_q1 gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnor_q1_down_a q1_raw tap1 vpd vpd native_chain2
Xnor_q1_down_b q1_raw tap3 vpd vpd native_chain2
Xnor_q2_up_a nor_q2 tap1_b gnd gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnor_q2_up_b q2_raw tap2 nor_q2 gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnor_q2_down_a q2_raw tap1_b vpd vpd native_chain4
Xnor_q2_down_b q2_raw tap2 vpd vpd native_chain4

* Output buffers, w=1 native for the 16 um shifter inputs
* Complements rise through two PMOS pairs, as the phases do. With one pair p1b and p2b took 4 us at
* ss 0 C and 0.30 V, and in mismatch samples the drive shifter let dp1 and dp2 overlap by up to
* 1.6 us. q1b and q2b have two pairs as well, so that q still nests inside p (with p1b and p2b
* alone the margin at slow_cold fell from 3.9 to 0.1 % of the period).
Xinv_p1b_up inv_p1b p1_raw gnd gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_p1b_up_2 p1b p1_raw inv_p1b gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_p1b_down p1b p1_raw vpd vpd native_chain4
Xinv_p1_up inv_p1 p1b gnd gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_p1_up_2 p1 p1b inv_p1 gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_p1_down p1 p1b vpd vpd sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv_p2b_up inv_p2b p2_raw gnd gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_p2b_up_2 p2b p2_raw inv_p2b gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_p2b_down p2b p2_raw vpd vpd native_chain4
Xinv_p2_up inv_p2 p2b gnd gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_p2_up_2 p2 p2b inv_p2 gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_p2_down p2 p2b vpd vpd sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv_q1b_up inv_q1b q1_raw gnd gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_q1b_up_2 q1b q1_raw inv_q1b gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_q1b_down q1b q1_raw vpd vpd native_chain4
Xinv_q1_up inv_q1 q1b gnd gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_q1_up_2 q1 q1b inv_q1 gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_q1_down q1 q1b vpd vpd sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv_q2b_up inv_q2b q2_raw gnd gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_q2b_up_2 q2b q2_raw inv_q2b gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_q2b_down q2b q2_raw vpd vpd native_chain4
Xinv_q2_up inv_q2 q2b gnd gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_q2_up_2 q2 q2b inv_q2 gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_q2_down q2 q2b vpd vpd sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends nonoverlap
