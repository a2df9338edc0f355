* Five-stage current-starved ring; en at vpd stops it with osc and tap2 high
.subckt ring_oscillator vpd gnd ibias en osc tap1 tap2 tap3

* NMOS starving bias
* Xdiode takes two PMOS units and each Xbottom copies it twice, so a stage sinks four units against
* three from Xtop. The stronger pull-down keeps the switching point away from gnd at ff 70 C and
* 0.30 V, where the ring otherwise settles with every node near -0.05 V and too little gain.
* A larger ratio (six units) upsets the decode nesting at ff 70 C.
Xcopy nbias ibias gnd gnd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdiode nbias nbias vpd vpd sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.6 ps=32.6

* Stages
* PMOS units are copies of the reference source (w=4 l=1), three per stage for 200 kHz at tt with the decode load.
* w=6 pull-downs pass the starved current at ss 0 C and 0.30 V (0.4 nA/um).

* Stage 1
Xtop1 up1 ibias gnd gnd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpull_up1 osc tap3 up1 gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpull_down1 osc tap3 down1 vpd sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xbottom1 down1 nbias vpd vpd sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 m=2 ad=4.64 as=4.64 pd=32.6 ps=32.6

* Stage 2
Xtop2 up2 ibias gnd gnd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpull_up2 tap1 osc up2 gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpull_down2 tap1 osc down2 vpd sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xbottom2 down2 nbias vpd vpd sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 m=2 ad=4.64 as=4.64 pd=32.6 ps=32.6

* Stage 3
Xtop3 up3 ibias gnd gnd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpull_up3 ring3 tap1 up3 gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpull_down3 ring3 tap1 down3 vpd sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xbottom3 down3 nbias vpd vpd sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 m=2 ad=4.64 as=4.64 pd=32.6 ps=32.6

* Stage 4, gated by en
Xtop4 up4 ibias gnd gnd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpull_up4 tap2 ring3 up4 gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xenable_up4 tap2 en up4 gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpull_down4 tap2 ring3 mid4 vpd sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xenable_down4 mid4 en down4 vpd sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
Xbottom4 down4 nbias vpd vpd sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 m=2 ad=4.64 as=4.64 pd=32.6 ps=32.6

* Stage 5
Xtop5 up5 ibias gnd gnd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpull_up5 tap3 tap2 up5 gnd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpull_down5 tap3 tap2 down5 vpd sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xbottom5 down5 nbias vpd vpd sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 m=2 ad=4.64 as=4.64 pd=32.6 ps=32.6

.ends ring_oscillator
