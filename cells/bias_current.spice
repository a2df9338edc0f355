* Self-biased subthreshold current reference, current set by dVgs over a res_high_po resistor
* ibias is the common gate of the reference's PMOS sources; a load copies the current with a PMOS of its own (w=4 l=1, source on gnd)

.subckt bias_current vpd gnd ibias

* PMOS sources on the common gate
* The gate is driven by Xamp, not by a diode, so it can use all of Vin. At ss 0 C and 0.30 V the
* sources need nearly full drive, and at ff 70 C they run with the gate near gnd.
* Units are w=4 l=1 because w=1 l=0.5 passes 10.6 nA at Vsg = 0 at ff 70 C, above the
* regulated current, which left the loop pinned at gnd there. w=4 l=1 passes 1.9 nA.
Xsource_b gate_n ibias gnd gnd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsource_a error ibias degen gnd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Degeneration, 7 x 0.93 MOhm
Xres1 gnd r1 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
Xres2 r1 r2 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
Xres3 r2 r3 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
Xres4 r3 r4 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
Xres5 r4 r5 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
Xres6 r5 r6 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
Xres7 r6 degen gnd sky130_fd_pr__res_high_po w=0.35 l=1000

* NMOS mirror
* 64 um: 3 nA needs under 0.23 V of Vgs at ss 0 C
Xdiode gate_n gate_n vpd vpd sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 nf=8 ad=18.6 as=18.6 pd=129 ps=129
Xcopy error gate_n vpd vpd sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 nf=8 ad=18.6 as=18.6 pd=129 ps=129

* Gate amplifier
* The diode load keeps ibias a low-impedance node, so error holds the dominant pole.
* l=1 lets Xamp run at a lower Vgs, which keeps error and Xsource_a's drain off gnd at 0.30 V.
Xamp ibias error vpd vpd sky130_fd_pr__nfet_01v8_lvt w=32 l=0.35 nf=4 ad=9.28 as=9.28 pd=66.3 ps=66.3
Xload ibias ibias gnd gnd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Compensation, 0.45 pF
Xcomp gnd error sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* Start-up
* kick holds its gate at gnd while vpd falls at power-up, pulling ibias down until the
* reference runs and Xrelease discharges it. It draws nothing once started.
Xkick ibias kick vpd vpd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrelease kick gate_n vpd vpd sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xhold gnd kick sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.ends bias_current
