* aux_pump: 3x cross-coupled auxiliary pump with v2 and vaux taps

.subckt aux_pump vpd gnd p1 p1b p2 p2b dp1 dp2 v2 vaux

* Ideal node levels in Vin, phase 1 / phase 2 (p1 high / p2 high):
* ta1 0/1, ta2 2/1, ta3 2/3, tb1 1/0, tb2 1/2, tb3 3/2,
* ja 0/2, jb 2/0, ha 0/3, hb 3/0, ka 3/1, kb 1/3, ma 1/-1, mb -1/1.
* Each switch gate is a small inverter whose rails are two pump nodes, so the
* switch gets 2 Vin when on and 0 V when off, and no device spans over 3 Vin.

* Flying capacitors, 100 pF with storage
* pa is at vpd in phase 1 and carries Ca1, Ca3 and Cb2; pb is its complement.
* 20 pF: carries the v2 and vaux charge
Xca1 ta1 pa sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
Xca2 ta2 pb sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
* 8 pF: carries the vaux charge only
Xca3 ta3 pa sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1
Xcb1 tb1 pb sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
Xcb2 tb2 pa sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
Xcb3 tb3 pb sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1

* Storage, 2 pF each
Xcv2 v2 gnd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
Xcvaux vaux gnd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* Transfer switches, branch a
* 2 Vin drive: under 50 kOhm at tt
Xs0a ta1 jb gnd gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs1a ta2 ha ta1 ta1 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs2a ta2 ha ta3 ta3 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs3a ta3 ka vaux vaux sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsva ta2 ja v2 v2 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Start device
* From 0 V the first plate edge pulls t1 below gnd while jb is still low, so this PMOS keyed by mb clamps t1 to gnd.
Xza ta1 mb gnd ta1 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Transfer switches, branch b
Xs0b tb1 ja gnd gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs1b tb2 hb tb1 tb1 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs2b tb2 hb tb3 tb3 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs3b tb3 kb vaux vaux sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsvb tb2 jb v2 v2 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xzb tb1 ma gnd tb1 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Gate nodes j, rails t1 and the other branch's t2
Xjna ja jb ta1 ta1 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xjpa ja jb tb2 tb2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xjnb jb ja tb1 tb1 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xjpb jb ja ta2 ta2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Gate nodes h, rails t1 and t3
Xhna ha jb ta1 ta1 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhpa ha jb ta3 ta3 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhnb hb ja tb1 tb1 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhpb hb ja tb3 tb3 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Gate nodes k, rails t2 and the other branch's t3
Xkna ka ha ta2 ta2 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xkpa ka ja tb3 tb3 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xknb kb hb tb2 tb2 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xkpb kb jb ta3 ta3 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Start-device gates m, rails vpd and the other branch's t1
Xmpa ma p1b tb1 tb1 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmna ma mb vpd vpd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmsa ma p1b vpd vpd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmpb mb p2b ta1 ta1 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmnb mb ma vpd vpd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmsb mb p2b vpd vpd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Rising-edge pulses of dp1 and dp2
* The L = 1 um inverters (late1, late2) set the pulse width.
Xinv1_up ndp1 dp1 v2 v2 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv1_down ndp1 dp1 vpd vpd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xlate1_up late1 ndp1 v2 v2 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlate1_down late1 ndp1 vpd vpd sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xedge1_up1 edge1_mid ndp1 v2 v2 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xedge1_up2 edge1 late1 edge1_mid v2 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xedge1_down1 edge1 ndp1 vpd vpd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xedge1_down2 edge1 late1 vpd vpd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

Xinv2_up ndp2 dp2 v2 v2 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv2_down ndp2 dp2 vpd vpd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xlate2_up late2 ndp2 v2 v2 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlate2_down late2 ndp2 vpd vpd sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xedge2_up1 edge2_mid ndp2 v2 v2 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xedge2_up2 edge2 late2 edge2_mid v2 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xedge2_down1 edge2 ndp2 vpd vpd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xedge2_down2 edge2 late2 vpd vpd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Plate driver keys
* ga and gb form an SR latch set by the rising edges of dp1 and dp2, so the newer edge wins
* even when the shifter's late falling edges make dp1 and dp2 overlap. While v2 is too low for
* the shifter, the input-domain resets flip the latch instead. They must beat the 1 um pull-ups
* below v2 of about 0.4 V, or a latch left in the wrong phase holds the plates against the
* input-domain drivers and the pump stalls near v2 = 0.3 V.
Xga_up1 ga_mid gb v2 v2 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xga_up2 ga edge2 ga_mid v2 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xga_down1 ga gb vpd vpd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xga_down2 ga edge2 vpd vpd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xga_reset ga p2 vpd vpd sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

Xgb_up1 gb_mid ga v2 v2 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgb_up2 gb edge1 gb_mid v2 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgb_down1 gb ga vpd vpd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xgb_down2 gb edge1 vpd vpd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgb_reset gb p1 vpd vpd sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Stack nodes
* Wiring estimate. Without it the bare stack nodes ring numerically under trapezoidal integration.
Cwire_edge1 edge1_mid vpd 2f
Cwire_edge2 edge2_mid vpd 2f
Cwire_ga ga_mid vpd 2f
Cwire_gb gb_mid vpd 2f

* Bottom-plate drivers, drive domain
* Pull-downs to vpd sit in an isolated well at vpd. Each pull-up has its own well on its plate,
* so its gate sees 3 Vin falling to 2 Vin as the plate reaches gnd.
* 4 um: the main pump's 5 um drivers scaled to the smaller aux plates (48 pF)
Xdna pa ga vpd vpd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xupa gnd gb pa pa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdnb pb gb vpd vpd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xupb gnd ga pb pb sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Bottom-plate drivers, input domain
* These start the pump while v2 is too low for the drive shifter to switch.
* Pull-ups are keyed by the other phase, so a plate holds through the gap.
* 200 um and 4 um: enough to reach v2 = 0.4 V at tt; larger ones only fight the keyed drivers
Xipa pa p2b gnd gnd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xina pa p1 vpd vpd sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xipb pb p1b gnd gnd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xinb pb p2 vpd vpd sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends aux_pump
