* Five-stage current-starved ring; en at vpd stops it with osc and tap2 high, hold at vpd with osc and tap3 high

* Native switch
* The kit models a w=0.42 native only up to l=1, so the switch is sixteen of them in series. The chain
* leaks 2.7 nA at Vgs = 0, ff 70 C, close to two w=1 l=8 in series (2.1 nA), on less than half their gate
* area. One w=1 l=8 leaked 4 nA there and tripped so early that the high levels sagged 60 to 170 mV.
.subckt native_chain16 drain gate source body
X1 drain gate n1 body sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
X2 n1 gate n2 body sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
X3 n2 gate n3 body sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
X4 n3 gate n4 body sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
X5 n4 gate n5 body sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
X6 n5 gate n6 body sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
X7 n6 gate n7 body sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
X8 n7 gate n8 body sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
X9 n8 gate n9 body sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
X10 n9 gate n10 body sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
X11 n10 gate n11 body sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
X12 n11 gate n12 body sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
X13 n12 gate n13 body sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
X14 n13 gate n14 body sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
X15 n14 gate n15 body sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
X16 n15 gate source body sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends native_chain16

.subckt ring_oscillator vpd gnd ibias en hold osc tap1 tap2 tap3

* Sink bias
* Both copies feed one diode, so a sink copies two bias units. At ff 70 C a w=1 l=25 diode carrying one
* unit sits only 55 mV above vpd, partly in triode, and each sink copied 1.17 units. At two it copies 1.07.
Xcopy nbias ibias gnd gnd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdiode nbias nbias vpd vpd sky130_fd_pr__nfet_05v0_nvt w=1 l=25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Stages
* Five bias units on top and four sinks (eight units) below. At ff 70 C the pull-up switch leaks more
* than the top units give, so a falling edge there nets only the sinks' excess over the top. That excess
* holds fast_hot near 1.35 times tt; seven one-unit sinks made it 1.43 times.
* More than five top units per stage load ibias enough to slow the bias loop at 0.40 to 0.50 V: with
* eight, its current sagged to half for about 200 us after a step to 0.50 V at tt.
* ring3 carries no decode gate, so its 1 um MIM brings stage 3 near the others.
* Each group of units is one instance of m copies; mult gives it the kit's mismatch of that many units,
* as separate instances would. One instance a group takes 13 % off 100 us of the steady deck at tt.

* Stage 1, gated by hold
* hold only keeps osc from falling, so the ring stops after p1 falls and before p2 rises, in the dead time
* with every transfer phase low, and a hold that arrives mid-cycle lets the cycle finish.
Xtop1 up1 ibias gnd gnd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpull_up1 osc tap3 up1 gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xhold_up1 osc hold up1 gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xswitch1 osc tap3 stack1 vpd native_chain16
Xhold_down1 stack1 hold down1 vpd sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsink1 down1 nbias vpd vpd sky130_fd_pr__nfet_05v0_nvt w=1 l=25 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Stage 2
Xtop2 up2 ibias gnd gnd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpull_up2 tap1 osc up2 gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xswitch2 tap1 osc down2 vpd native_chain16
Xsink2 down2 nbias vpd vpd sky130_fd_pr__nfet_05v0_nvt w=1 l=25 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Stage 3
Xtop3 up3 ibias gnd gnd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpull_up3 ring3 tap1 up3 gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xswitch3 ring3 tap1 down3 vpd native_chain16
Xsink3 down3 nbias vpd vpd sky130_fd_pr__nfet_05v0_nvt w=1 l=25 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload3 ring3 gnd sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* Stage 4, gated by en
Xtop4 up4 ibias gnd gnd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpull_up4 tap2 ring3 up4 gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xenable_up4 tap2 en up4 gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xswitch4 tap2 ring3 stack4 vpd native_chain16
Xenable_down4 stack4 en down4 vpd sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsink4 down4 nbias vpd vpd sky130_fd_pr__nfet_05v0_nvt w=1 l=25 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Stage 5
Xtop5 up5 ibias gnd gnd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpull_up5 tap3 tap2 up5 gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xswitch5 tap3 tap2 down5 vpd native_chain16
Xsink5 down5 nbias vpd vpd sky130_fd_pr__nfet_05v0_nvt w=1 l=25 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ring_oscillator
