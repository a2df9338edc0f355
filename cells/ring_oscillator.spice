* Five-stage current-starved ring; en at vpd stops it with osc and tap2 high
.subckt ring_oscillator vpd gnd ibias en osc tap1 tap2 tap3

* Sink bias
* Two bias units into two native diodes, so a sink unit copies one bias unit
Xcopy1 nbias ibias gnd gnd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcopy2 nbias ibias gnd gnd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdiode1 nbias nbias vpd vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xdiode2 nbias nbias vpd vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Stages
* Three bias units on top, four native sink units below. At ss 0 C and 0.30 V the bias sits at its
* rail and both edges are device-limited, while at ff 70 C the sinks set the clock, so the sink
* count trims fast_hot without slowing slow_cold (eight sinks ran 50 % faster at ff 70 C, 0.40 V).
* Fewer than three tops cannot hold a high level against the native switch's leakage at ff 70 C.
* The native switch is l=8: it leaks about 1 nA at Vgs = 0 at ff 70 C, so the high level ends within
* 20 mV of gnd.
* The 1.2 um MIM loads set the clock once the native decode has lightened the taps. Larger loads
* slow ss 0 C far more than ff 70 C (with eight sinks, 2 um gave 57 kHz at slow_cold, 0.30 V, and 2.5 um 43 kHz).

* Stage 1
Xtop1_1 up1 ibias gnd gnd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtop1_2 up1 ibias gnd gnd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtop1_3 up1 ibias gnd gnd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpull_up1 osc tap3 up1 gnd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xswitch1 osc tap3 down1 vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsink1_1 down1 nbias vpd vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsink1_2 down1 nbias vpd vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsink1_3 down1 nbias vpd vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsink1_4 down1 nbias vpd vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xload1 osc gnd sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2

* Stage 2
Xtop2_1 up2 ibias gnd gnd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtop2_2 up2 ibias gnd gnd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtop2_3 up2 ibias gnd gnd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpull_up2 tap1 osc up2 gnd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xswitch2 tap1 osc down2 vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsink2_1 down2 nbias vpd vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsink2_2 down2 nbias vpd vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsink2_3 down2 nbias vpd vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsink2_4 down2 nbias vpd vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xload2 tap1 gnd sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2

* Stage 3
Xtop3_1 up3 ibias gnd gnd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtop3_2 up3 ibias gnd gnd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtop3_3 up3 ibias gnd gnd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpull_up3 ring3 tap1 up3 gnd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xswitch3 ring3 tap1 down3 vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsink3_1 down3 nbias vpd vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsink3_2 down3 nbias vpd vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsink3_3 down3 nbias vpd vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsink3_4 down3 nbias vpd vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xload3 ring3 gnd sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2

* Stage 4, gated by en
Xtop4_1 up4 ibias gnd gnd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtop4_2 up4 ibias gnd gnd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtop4_3 up4 ibias gnd gnd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpull_up4 tap2 ring3 up4 gnd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xenable_up4 tap2 en up4 gnd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xswitch4 tap2 ring3 stack4 vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xenable_down4 stack4 en down4 vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsink4_1 down4 nbias vpd vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsink4_2 down4 nbias vpd vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsink4_3 down4 nbias vpd vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsink4_4 down4 nbias vpd vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xload4 tap2 gnd sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2

* Stage 5
Xtop5_1 up5 ibias gnd gnd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtop5_2 up5 ibias gnd gnd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtop5_3 up5 ibias gnd gnd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpull_up5 tap3 tap2 up5 gnd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xswitch5 tap3 tap2 down5 vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsink5_1 down5 nbias vpd vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsink5_2 down5 nbias vpd vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsink5_3 down5 nbias vpd vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsink5_4 down5 nbias vpd vpd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xload5 tap3 gnd sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2

.ends ring_oscillator
