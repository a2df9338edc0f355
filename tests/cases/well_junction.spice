kit well junctions in a transient: isolated p-well on a 1 MOhm node, reverse biased 0.9 V
Vwell source 0 pwl(0 0 10u 0 11u -0.4)
Rwell source pwell 1meg
Vdeep deep 0 0.5
Xpw2dn pwell deep sky130_fd_pr__model__parasitic__diode_pw2dn area=200 perim=60
Xps2dn 0 deep sky130_fd_pr__model__parasitic__diode_ps2dn area=1000 perim=130
.control
tran 10n 20u
meas tran pwell_v avg v(pwell) from=15u to=20u
.endc
.end
