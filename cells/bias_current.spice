* Self-biased subthreshold current reference, current set by dVgs over a res_high_po resistor
* ibias is the common gate of the reference's PMOS sources; a load copies the current with a PMOS of its own (w=4 l=1, source on gnd)

.subckt bias_current vpd gnd ibias

* PMOS sources on the common gate
* The gate is driven by Xamp, not by a diode, so it can use all of Vin. Even so, at ss 0 C and
* 0.30 V the gate reaches vpd and a unit gives only 0.52 nA, and at ff 70 C the gate sits near gnd.
* Units are w=4 l=1 because w=1 l=0.5 passes 10.6 nA at Vsg = 0 at ff 70 C, above the
* regulated current, which left the loop pinned at gnd there. w=4 l=1 passes 1.9 nA.
Xsource_b gate_n ibias gnd gnd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Xsource_a1 to a4 are repeated, not m=4, so that each draws its own mismatch.
Xsource_a1 error ibias degen gnd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsource_a2 error ibias degen gnd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsource_a3 error ibias degen gnd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsource_a4 error ibias degen gnd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Degeneration, 30 x 0.93 MOhm for 1.4 nA a unit at tt
Xres1 gnd r1 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
Xres2 r1 r2 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
Xres3 r2 r3 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
Xres4 r3 r4 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
Xres5 r4 r5 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
Xres6 r5 r6 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
Xres7 r6 r7 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
Xres8 r7 r8 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
Xres9 r8 r9 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
Xres10 r9 r10 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
Xres11 r10 r11 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
Xres12 r11 r12 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
Xres13 r12 r13 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
Xres14 r13 r14 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
Xres15 r14 r15 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
Xres16 r15 r16 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
Xres17 r16 r17 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
Xres18 r17 r18 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
Xres19 r18 r19 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
Xres20 r19 r20 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
Xres21 r20 r21 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
Xres22 r21 r22 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
Xres23 r22 r23 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
Xres24 r23 r24 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
Xres25 r24 r25 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
Xres26 r25 r26 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
Xres27 r26 r27 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
Xres28 r27 r28 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
Xres29 r28 r29 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
Xres30 r29 degen gnd sky130_fd_pr__res_high_po w=0.35 l=1000

* NMOS mirror
* 64 um: 3 nA needs under 0.23 V of Vgs at ss 0 C
Xdiode gate_n gate_n vpd vpd sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 nf=8 ad=18.6 as=18.6 pd=129 ps=129
Xcopy error gate_n vpd vpd sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 nf=8 ad=18.6 as=18.6 pd=129 ps=129

* Gate amplifier
* The diode load keeps ibias a low-impedance node, so error holds the dominant pole.
* l=1 lets Xamp run at a lower Vgs, which keeps error and Xsource_a's drain off gnd at 0.30 V.
Xamp ibias error vpd vpd sky130_fd_pr__nfet_01v8_lvt w=32 l=0.35 nf=4 ad=9.28 as=9.28 pd=66.3 ps=66.3
Xload ibias ibias gnd gnd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Compensation, 1 pF
* The ring puts 17 bias units of gate on ibias; with 0.45 pF the loop undershoots and settles in
* 92 us at tt, 0.30 V, against 74 us with 1 pF.
Xcomp gnd error sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Start-up
* The loop also rests with no current at all (error at vpd, ibias at gnd). The start-up watches
* one unit's current and, while there is none, pulls error up towards gnd.

* Zero-current detector
* One unit (3.3 nA at ff 70 C) holds sense at gnd against the bleed (1.2 nA there). With no current
* the bleed takes sense to vpd. Its 24 pA at ss 0 C and 0.16 nA at tt flow all the time.
Xsense sense ibias gnd gnd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbleed sense vpd vpd vpd sky130_fd_pr__nfet_05v0_nvt w=1 l=25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Buffers: start high and run at vpd with no current
* l=4 keeps Xstart_p's leakage low while the loop runs, when sense sits at gnd.
Xstart_p start sense gnd gnd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xstart_n start sense vpd vpd sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrun_p run start gnd gnd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrun_n run start vpd vpd sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Injector into error
* Once the loop runs, feed is clamped to vpd and Xinject's gate sits at gnd, so Xinject is off by
* the whole span from error to gnd and none of Xfeed's leakage (4.3 nA at ff 70 C) reaches error.
* The n-wells of Xfeed and Xinject follow run. At vpd they give ten times the current at ss 0 C,
* and they are forward-biased by Vin until the loop runs; the kit does not model the
* well-to-substrate junction.
* m=2: from the zero-current state at ss 0 C the loop settles in 59 us, against 82 us with one.
Xfeed feed run gnd run sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xclamp feed run vpd vpd sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* l=0.5 because l=0.35 leaked 1.6 % of the tt current out of error.
Xinject error run feed run sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Kick on ibias
* Too weak to matter at ss 0 C, but its leakage at ff 70 C is 0.4 % of the current there.
Xkick ibias start vpd vpd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias_current
