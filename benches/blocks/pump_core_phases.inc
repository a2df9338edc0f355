* pump_core bench supplies and phases

* input, Vin beside the photodiode capacitance
Vin vpdsrc 0 {-vin}
Rin vpdsrc vpd 1k
Cpd vpd 0 200p

* drive and aux supplies
Vv2 v2src 0 {2*vin}
Rv2 v2src v2 10k
Cv2 v2 0 10p
Vaux vauxsrc 0 {vaux_level}
Raux vauxsrc vaux 10k
Caux vaux 0 10p

* plate phases, vpd..v2, hung from v2
Vdp1 v2 dp1s pulse({3*vin} 0 0 {edge} {edge} {width} {period})
Vdp2 v2 dp2s pulse({3*vin} 0 {period/2} {edge} {edge} {width} {period})
Rdp1 dp1s dp1 1k
Rdp2 dp2s dp2 1k

* drive-domain transfer phases, vpd..v2, hung from v2 and vpd
Vdq1 v2 dq1s pulse({3*vin} 0 {nest} {edge} {edge} {qwidth} {period})
Vdq1b dq1bs vpd pulse({3*vin} 0 {nest} {edge} {edge} {qwidth} {period})
Vdq2 v2 dq2s pulse({3*vin} 0 {period/2+nest} {edge} {edge} {qwidth} {period})
Vdq2b dq2bs vpd pulse({3*vin} 0 {period/2+nest} {edge} {edge} {qwidth} {period})
Rdq1 dq1s dq1 1k
Rdq1b dq1bs dq1b 1k
Rdq2 dq2s dq2 1k
Rdq2b dq2bs dq2b 1k

* lifted transfer phases, gnd..0.85 x 3 Vin
Vlq1 lq1s 0 pulse(0 {lift} {nest} {edge} {edge} {qwidth} {period})
Vlq1b lq1bs 0 pulse({lift} 0 {nest} {edge} {edge} {qwidth} {period})
Vlq2 lq2s 0 pulse(0 {lift} {period/2+nest} {edge} {edge} {qwidth} {period})
Vlq2b lq2bs 0 pulse({lift} 0 {period/2+nest} {edge} {edge} {qwidth} {period})
Rlq1 lq1s lq1 1k
Rlq1b lq1bs lq1b 1k
Rlq2 lq2s lq2 1k
Rlq2b lq2bs lq2b 1k

* LC1 keys, gnd..vaux, hung from vaux
Vc1 vaux c1s pulse({vaux_level} 0 {nest} {edge} {edge} {qwidth} {period})
Vc1b vaux c1bs pulse(0 {vaux_level} {nest} {edge} {edge} {qwidth} {period})
Vc2 vaux c2s pulse({vaux_level} 0 {period/2+nest} {edge} {edge} {qwidth} {period})
Vc2b vaux c2bs pulse(0 {vaux_level} {period/2+nest} {edge} {edge} {qwidth} {period})
Rc1 c1s c1 1k
Rc1b c1bs c1b 1k
Rc2 c2s c2 1k
Rc2b c2bs c2b 1k

* core, LC2 fed from vout through a probe
Xdut vpd 0 vout vdrv vaux dp1 dp2 lq1 lq1b lq2 lq2b c1 c1b c2 c2b dq1 dq1b dq2 dq2b pump_core
Vdrv vout vdrv 0

* gnd reference for gate measurements
Vgref gref 0 0
