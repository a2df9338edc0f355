* Regulated-mode controller: holds the ring while vout is above its threshold
* Supplied from reg (gnd: free-running, vout: regulated) and biased from bias_current, so that it draws
* nothing with reg at gnd or in the dark. hold: gnd runs the ring, vpd stops it in the dead time.

.subckt regulator vout reg gnd vpd v2 ibias hold

* Bias fold
* One bias unit from bias_current to a mirror on reg. The mirror and its copies are pfet_01v8, whose
* leakage at Vgs = 0 and ff 70 C keeps the dark current of the copies in picoamps; a pfet_01v8_lvt copy
* leaks nanoamps there. l=16 sinks: at l=4 their drain moved with vout and the reference with it,
* 14 % more current for 0.1 V on vout.
Xfold_copy fold ibias gnd gnd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfold_diode fold fold vpd vpd sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfold_sink mirror fold vpd vpd sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmirror mirror_c mirror reg reg sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmirror_cascode mirror mirror mirror_c reg sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Threshold cell
* Two branches from vout through equal resistors R into PNPs of area 8 and 1, with R3 in the area-8
* branch. a and b cross where each branch carries Vt ln(8) / R3, at vout = Vbe + (R / R3) Vt ln(8):
* a PTAT term over two resistors of one kind on top of a Vbe. R is 18 units and R3 two units of
* 1.03 mm for thresholds near 1.07 and 1.10 V at tt. A vout below the threshold leaves a below b.
* While released Xhyst_switch shorts Xr_hyst (4 % of R3), which raises the threshold by about 35 mV.
* Each of a and b is fed through 120 MOhm of resistor, whose own capacitance delays the response by
* about 25 us at tt. Capacitors from vout to a and b sped it up, but then the steps of the converter's
* own bursts asserted hold at 2 uA.
* Xtop, 64 units, runs in triode and drops under 10 mV at tt; it carries nothing in the dark.
Xtop top mirror reg reg sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xra1 top ra1 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=1000
Xra2 ra1 ra2 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=1000
Xra3 ra2 ra3 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=1000
Xra4 ra3 ra4 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=1000
Xra5 ra4 ra5 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=1000
Xra6 ra5 ra6 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=1000
Xra7 ra6 ra7 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=1000
Xra8 ra7 ra8 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=1000
Xra9 ra8 ra9 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=1000
Xra10 ra9 ra10 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=1000
Xra11 ra10 ra11 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=1000
Xra12 ra11 ra12 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=1000
Xra13 ra12 ra13 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=1000
Xra14 ra13 ra14 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=1000
Xra15 ra14 ra15 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=1000
Xra16 ra15 ra16 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=1000
Xra17 ra16 ra17 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=1000
Xra18 ra17 a gnd sky130_fd_pr__res_xhigh_po w=0.35 l=1000
Xr3_1 a r3_1 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=1030
Xr3_2 r3_1 eh gnd sky130_fd_pr__res_xhigh_po w=0.35 l=1030
Xr_hyst eh ea gnd sky130_fd_pr__res_xhigh_po w=0.35 l=80
Xhyst_switch eh out_n ea gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpnp_a gnd gnd ea sky130_fd_pr__pnp_05v5_W0p68L0p68 m=8
Xrb1 top rb1 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=1000
Xrb2 rb1 rb2 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=1000
Xrb3 rb2 rb3 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=1000
Xrb4 rb3 rb4 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=1000
Xrb5 rb4 rb5 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=1000
Xrb6 rb5 rb6 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=1000
Xrb7 rb6 rb7 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=1000
Xrb8 rb7 rb8 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=1000
Xrb9 rb8 rb9 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=1000
Xrb10 rb9 rb10 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=1000
Xrb11 rb10 rb11 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=1000
Xrb12 rb11 rb12 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=1000
Xrb13 rb12 rb13 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=1000
Xrb14 rb13 rb14 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=1000
Xrb15 rb14 rb15 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=1000
Xrb16 rb15 rb16 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=1000
Xrb17 rb16 rb17 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=1000
Xrb18 rb17 b gnd sky130_fd_pr__res_xhigh_po w=0.35 l=1000
Xpnp_b gnd gnd b sky130_fd_pr__pnp_05v5_W0p68L0p68

* Comparator
* Four bias units in the tail and two in the gain stage, whose PMOS matches the load, so the output
* crosses at a = b. Six units a side keep the gate load on a and b near 50 fF.
Xtail_top tailref mirror reg reg sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail_diode tailref tailref gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail tail tailref gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=8 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpair_a out_b a tail gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpair_b pref b tail gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_diode pref pref reg reg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xload out_b pref reg reg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Gain stage, out high above the threshold
Xgain_p out out_b reg reg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xgain_n out tailref gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=8 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Inverted output, for the hysteresis switch
Xinvert_p out_n out reg reg sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinvert_n out_n out gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Crossing to the drive domain
* hn is v2 for release and gnd for hold. Below about 0.85 V on reg the mirror carries nothing and out
* follows reg; Xsplit_enable, on tailref, keeps hn at v2 until the comparator is biased.
Xsplit_p hn out v2 v2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsplit_n hn out split gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsplit_enable split tailref gnd gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Drive inverter, refresh by ratio
* With hn at gnd the PMOS pulls hd to v2 with Vsg = v2 and the NMOS pulls it to vpd with Vgs = Vin, so
* hd falls to vpd, and hold releases, once v2 is below about 1.7 Vin: DC threshold 1.68 Vin at tt,
* 1.75 at ss 0 C and 1.55 at ff 70 C (Vin 0.40 V). At ff 70 C v2 runs near 1.6 Vin, and a threshold of
* 1.61 Vin there released and held the ring on v2's ripple. The same ratio releases hold while v2
* starts up.
Xdrive_p hd hn v2 v2 sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xdrive_n hd hn vpd vpd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Hold driver, gated from the drive domain
Xhold_n hold hd vpd vpd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhold_p hold hd gnd gnd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends regulator
