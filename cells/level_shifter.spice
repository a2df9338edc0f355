* level_shifter: LC1, lifted transfer phases to aux-domain keys c1 c1b c2 c2b

.subckt level_shifter vaux gnd lq1 lq1b lq2 lq2b c1 c1b c2 c2b

* Shifter for q1
Xn1 x1 lq1 gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn1b x1b lq1b gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* LVT latch, l=2: a pfet_01v8 gives 11 nA from vaux 0.83 V at ss 0 C, which cut the key windows
* at Vin 0.30 V; 200 nA at l=2, under half the pull-down's 464 nA
Xp1 x1 x1b vaux vaux sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xp1b x1b x1 vaux vaux sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Weak keepers hold the latch after the lifted phases have decayed to gnd.
Xh1 x1 x1b gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xh1b x1b x1 gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Shifter for q2
Xn2 x2 lq2 gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2b x2b lq2b gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2 x2 x2b vaux vaux sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xp2b x2b x2 vaux vaux sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xh2 x2 x2b gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xh2b x2b x2 gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Output buffers
* Each key follows the opposite latch node through two inverters, so a key falls before
* its complement rises. The bootstrap gates in the core lose their clamp otherwise.
* LVT pull-ups because pfet_01v8 has under 1 V of drive at slow_cold. L = 1 um for leakage: LC1
* drew 128 nA from vaux at ff 70 C with l=0.5, 71 nA with l=1.
Xap1 m1 x1b vaux vaux sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xan1 m1 x1b gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xap1b m1b x1 vaux vaux sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xan1b m1b x1 gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xap2 m2 x2b vaux vaux sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xan2 m2 x2b gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xap2b m2b x2 vaux vaux sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xan2b m2b x2 gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xbp1 c1 m1 vaux vaux sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbn1 c1 m1 gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
Xbp1b c1b m1b vaux vaux sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbn1b c1b m1b gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
Xbp2 c2 m2 vaux vaux sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbn2 c2 m2 gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
Xbp2b c2b m2b vaux vaux sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbn2b c2b m2b gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

.ends level_shifter
