start-path devices: drain current at the gate drive each one gets before vout passes 0.7 V

* Levels during the start at Vin 0.30 V; v2 and vaux are those of the start_path block bench.
.param vin={vdd} v2=0.545 vaux=0.83 lift={0.85*(v2+vin)} vds=0.1 clamp=0.38


* bias unit, pfet_01v8_lvt w=4 l=1, Vsg = Vin
Vg_bias g_bias 0 {-vin}
Vd_bias d_bias 0 {-vin+vds}
Xbias d_bias g_bias 0 0 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.include cells/ring_oscillator.spice

* ring switch, sixteen natives w=0.42 l=1 in series, Vgs = Vin
Vg_ring g_ring 0 0
Vd_ring d_ring 0 {-vin+vds}
Vs_ring s_ring 0 {-vin}
Xring d_ring g_ring s_ring s_ring native_chain16

* drive-shifter pull-down, native w=1 l=4, Vgs = Vin
Vg_shift g_shift 0 0
Vd_shift d_shift 0 {-vin+vds}
Xshift d_shift g_shift s_ring s_ring sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* drive-shifter start assist, native w=1 l=8, Vgs = Vin
Vd_assist d_assist 0 {-vin+vds}
Xassist d_assist g_shift s_ring s_ring sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* aux start driver, eight natives w=1 l=2, Vgs = Vin
Vd_driver d_driver 0 {-vin+vds}
Xdriver d_driver g_shift s_ring s_ring sky130_fd_pr__nfet_05v0_nvt w=1 l=2 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* aux start switch to gnd, eight natives w=1 l=2, Vgs = Vin
Vd_start d_start 0 {-vin+vds}
Xstart d_start g_shift s_ring s_ring sky130_fd_pr__nfet_05v0_nvt w=1 l=2 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* aux start switch from t1 to t2, four natives w=1 l=2, Vgs = Vin
Vd_transfer d_transfer 0 {-vin+vds}
Xtransfer d_transfer g_shift s_ring s_ring sky130_fd_pr__nfet_05v0_nvt w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* aux gate-inverter pull-down, native w=0.42 l=1, Vgs = Vin
Vd_inverter d_inverter 0 {-vin+vds}
Xinverter d_inverter g_shift s_ring s_ring sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* aux dp complement pull-down, native w=1 l=8, Vgs = Vin
Vd_complement d_complement 0 {-vin+vds}
Xcomplement d_complement g_shift s_ring s_ring sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* aux start pull-down gate clamp, native w=1 l=25 from g1 to gnd, g1 0.2 V above gnd
Vg_gate_clamp g_gate_clamp 0 0.2
Vd_gate_clamp d_gate_clamp 0 0
Xgate_clamp d_gate_clamp g_gate_clamp g_gate_clamp g_gate_clamp sky130_fd_pr__nfet_05v0_nvt w=1 l=25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* aux LVT switch once pumping, w=2 l=0.15, Vgs = 2 Vin
Vg_aux g_aux 0 {vin}
Vd_aux d_aux 0 {-vin+vds}
Xaux d_aux g_aux s_ring s_ring sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clock-lift clamp and LC1 pull-down, nfet_01v8, Vgs = lifted level
Vg_lift g_lift 0 {lift}
Vd_lift d_lift 0 {vds}
Xclamp d_lift g_lift 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Vd_lc1 d_lc1 0 {vds}
Xlc1 d_lc1 g_lift 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LC1 latch PMOS, pfet_01v8_lvt w=0.42 l=2 with Vsg = vaux: against the pull-down, and on a rising node
Vs_latch s_latch 0 {vaux}
Vd_latch d_latch 0 {vaux-vds}
Xlatch d_latch 0 s_latch s_latch sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* the pfet_01v8 w=0.42 l=0.5 latch PMOS that LC1 had before
Vd_latch_std d_latch_std 0 {vaux-vds}
Xlatch_std d_latch_std 0 s_latch s_latch sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* main plate pull-down, nfet_01v8 w=5, Vgs = v2 + Vin
Vg_down g_down 0 {v2}
Vd_down d_down 0 {-vin+vds}
Xdown d_down g_down s_ring s_ring sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* main plate pull-up, nfet_01v8_lvt w=5 on its plate, gate at v2, plate 0.1 V below gnd
Vs_up s_up 0 {-vds}
Xup 0 g_down s_up s_up sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* main cold-start switch, nfet_01v8_lvt w=1.5, gate 0.8 vaux above its body
Vg_cold g_cold 0 {0.8*vaux}
Vd_cold d_cold 0 {vds}
Xcold d_cold g_cold 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

* cold-start gate clamp, nfet_01v8_lvt w=1: its gate 0.38 V above the body and the switch gate
* 0.1 V below it, as in the slow_cold probe run with the w=0.42 clamp (0.36 and 0.07 V with w=1)
Vs_clamp s_clamp 0 -0.1
Vg_clamp g_clamp 0 {clamp}
Vb_clamp b_clamp 0 0
Xcold_clamp b_clamp g_clamp s_clamp b_clamp sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the nfet_01v8 clamp that the cold-start gate cells had before
Vb_clamp_std b_clamp_std 0 0
Xcold_clamp_std b_clamp_std g_clamp s_clamp b_clamp_std sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* drive-shifter series PMOS against the pull-down, pfet_01v8_lvt w=0.42 l=4, Vsg = v2
Vs_series s_series 0 {v2}
Vd_series d_series 0 {v2-vds}
Xseries d_series 0 s_series s_series sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bootstrapped plate pull-up, nfet_01v8_lvt w=5, gate 0.85 of the drive swing above a plate 20 mV short of gnd
Vs_boot s_boot 0 -0.02
Vg_boot g_boot 0 {-0.02+0.85*(v2+vin)}
Xboot 0 g_boot s_boot s_boot sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
op
let bias_na = 1e9*i(vd_bias)
echo "bias_na = $&bias_na"
let ring_switch_na = 1e9*-i(vd_ring)
echo "ring_switch_na = $&ring_switch_na"
let shift_pull_down_na = 1e9*-i(vd_shift)
echo "shift_pull_down_na = $&shift_pull_down_na"
let shift_assist_na = 1e9*-i(vd_assist)
echo "shift_assist_na = $&shift_assist_na"
let aux_start_driver_na = 1e9*-i(vd_driver)
echo "aux_start_driver_na = $&aux_start_driver_na"
let aux_start_switch_na = 1e9*-i(vd_start)
echo "aux_start_switch_na = $&aux_start_switch_na"
let aux_transfer_switch_na = 1e9*-i(vd_transfer)
echo "aux_transfer_switch_na = $&aux_transfer_switch_na"
let aux_inverter_na = 1e9*-i(vd_inverter)
echo "aux_inverter_na = $&aux_inverter_na"
let aux_complement_na = 1e9*-i(vd_complement)
echo "aux_complement_na = $&aux_complement_na"
let aux_gate_clamp_na = 1e9*i(vd_gate_clamp)
echo "aux_gate_clamp_na = $&aux_gate_clamp_na"
let aux_lvt_switch_na = 1e9*-i(vd_aux)
echo "aux_lvt_switch_na = $&aux_lvt_switch_na"
let lift_clamp_na = 1e9*-i(vd_lift)
echo "lift_clamp_na = $&lift_clamp_na"
let lc1_pull_down_na = 1e9*-i(vd_lc1)
echo "lc1_pull_down_na = $&lc1_pull_down_na"
let lc1_latch_na = 1e9*i(vd_latch)
echo "lc1_latch_na = $&lc1_latch_na"
let lc1_latch_std_na = 1e9*i(vd_latch_std)
echo "lc1_latch_std_na = $&lc1_latch_std_na"
let cold_clamp_na = 1e9*-i(vb_clamp)
echo "cold_clamp_na = $&cold_clamp_na"
let cold_clamp_std_na = 1e9*-i(vb_clamp_std)
echo "cold_clamp_std_na = $&cold_clamp_std_na"
let plate_pull_down_na = 1e9*-i(vd_down)
echo "plate_pull_down_na = $&plate_pull_down_na"
let plate_pull_up_na = 1e9*i(vs_up)
echo "plate_pull_up_na = $&plate_pull_up_na"
let cold_switch_na = 1e9*-i(vd_cold)
echo "cold_switch_na = $&cold_switch_na"
let shift_series_pmos_na = 1e9*i(vd_series)
echo "shift_series_pmos_na = $&shift_series_pmos_na"
let plate_boot_pull_up_na = 1e9*i(vs_boot)
echo "plate_boot_pull_up_na = $&plate_boot_pull_up_na"
.endc
.end
