* clock_lift: drive-domain transfer phases coupled down to gnd-referenced lifted phases

.subckt clock_lift gnd dq1 dq1b dq2 dq2b lq1 lq1b lq2 lq2b

* Coupling capacitors
* 206 fF against about 22 fF on each lifted node gives 0.9 of the 3 Vin step.
Xc1 dq1 lq1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xc1b dq1b lq1b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xc2 dq2 lq2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xc2b dq2b lq2b sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Cross-coupled clamps to gnd
* nfet_01v8 keeps the off clamp below 10 pA at 70 C; the partner gate gives it 3 Vin when on.
Xk1 lq1 lq1b gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xk1b lq1b lq1 gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xk2 lq2 lq2b gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xk2b lq2b lq2 gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends clock_lift
