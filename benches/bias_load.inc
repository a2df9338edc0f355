* bias_current's load: the ring's sink-bias copy, probed at its source, and the ring's other gates

Xbias vpd 0 ibias bias_current

* one of the ring's sink-bias copies into a native diode, probed at its source
* The ring feeds its w=1 l=25 diode from two copies; one here.
Vprobe 0 load_source 0
Xload load_drain ibias load_source 0 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_diode load_drain load_drain vpd vpd sky130_fd_pr__nfet_05v0_nvt w=1 l=25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The ring's other 26 units on ibias, as gate load only
Xring_gates 0 ibias 0 0 sky130_fd_pr__pfet_01v8_lvt w=104 l=1 nf=26 ad=30.2 as=30.2 pd=209.6 ps=209.6
