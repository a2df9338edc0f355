pdboost design notes
====================

These notes explain the converter to a new colleague: how each block works, what the transistors give
against the budgets of the architecture, and every failure we met on the way with its cause and fix.
Converter figures come from ``signoff sim signoff/boost.toml`` runs, which simulate the extracted pump_core
with the schematics of the other blocks (transistors with junction areas). Figures marked *block* come from
the block benches in ``benches/blocks/`` run with ``signoff sim`` at the corner named, on the schematics.
Figures in the failure rows belong to the circuit of their time, which the row describes.

Domains and phases
------------------

The input is negative (``vpd`` at -Vin), so the circuit works in several voltage domains:

============ ========================================= =================================================
domain       rails                                     blocks
============ ========================================= =================================================
input        vpd to gnd                                bias, ring, non-overlap, aux-pump start drivers
drive        vpd to v2 (2 Vin above gnd)               drive shifter, all bottom-plate drivers, lift input
lifted       gnd to about 0.85 x 3 Vin                 LC1 and LC2 pull-downs
aux          gnd to vaux (3 Vin)                       LC1, cold-start gate charge
output       gnd to vout                               LC2, main gate charge
floating     each switch's body to body + 0.8 Vout     boosted transfer gates
============ ========================================= =================================================

The bottom plates move on the p phases (p1, p2, never high together). The transfer switches close on the q
phases, which sit inside the p phases by one ring edge on each side, so a plate never moves while a transfer
switch that touches it conducts. In the input domain "high" is gnd and "low" is vpd. With en at vpd the ring
stops and p1 and q1 stay high.

Blocks
------

bias_current
   A subthreshold dVgs/R reference. Two PMOS sources share one gate (``ibias``); one feeds an NMOS diode and
   the other, four times wider, feeds a copy of that diode through 28 MOhm of res_high_po (1.4 nA a unit at
   tt). A one-transistor
   NMOS amplifier drives the common gate instead of a PMOS diode, because pfet_01v8_lvt needs almost 0.3 V of
   Vsg for a few nA at ss 0 C but leaks 74 nA/um with no drive at ff 70 C, and no diode covers both at
   Vin 0.30 V. A 1 pF MIM on the error node is the dominant pole; with the ring's 17 units of gate on
   ``ibias``, 0.45 pF undershot and settled in 92 us at tt. The start-up device draws nothing once
   the loop runs. ``ibias`` is a voltage, and every load copies the unit current with its own
   pfet_01v8_lvt (w=4, l=1). The unit is that long because at ff 70 C a w=1, l=0.5 device leaks 10.6 nA with
   no gate drive, more than the unit current, which pinned the loop. The four units of the degenerated source
   are separate instances, so that a mismatch run draws each of them.

ring_oscillator
   Five current-starved inverters, each fed by three bias units on top and sunk by four native sink units
   (nfet_05v0_nvt, w=0.42, l=8) mirrored from two native diodes; stage 4 is a NAND with en. The switches are
   natives too (w=0.42, l=8), because an nfet_01v8_lvt with 0.30 V of drive passes only 47 to 70 pA/um at
   ss 0 C. A native does not turn off at Vgs = 0, but at l=8 it leaks about 1 nA at ff 70 C, so three top
   units still bring each high level within 20 mV of gnd. At ss 0 C and 0.30 V the bias sits at its rail and
   both edges are device-limited; at ff 70 C the four sinks set the clock. 1.2 um MIM loads on the stages set
   the frequency. With en at vpd the ring stops with osc high.

nonoverlap
   Each phase is a NOR of one ring node and the complement of another, so p1 spans four tenths of the period,
   q1 the middle two of them, and every margin is one ring edge and tracks the clock over corners. The
   complements, the NOR pull-downs and the output buffers' pull-downs are natives, because the first decode
   with nfet_01v8_lvt pull-downs fell several microseconds late a stage at ss 0 C, 0.30 V and lost q2 above
   about 20 kHz. Their lengths (l=4 in the complements, l=2 in the NORs) split the switching-point skew
   between ss 0 C, where the natives are strong, and ff 70 C, where the PMOS are.

drive_shifter
   Four vpd-referenced shifters to the drive domain. Each latch node has an LVT pull-down and two PMOS in
   series, the upper one gated by the same input as the node's own NMOS, so the PMOS sees only 2 Vin while
   the NMOS pulls down and both edges are fast at every corner. dp1 and dp2 follow one latch node through two
   inverters. The dq pairs come from cross-coupled NOR gates, so that dq1 and dq1b (and dq2, dq2b) never
   overlap. The clock lift needs that order (see the failures below). The latch pull-downs are native
   (w=1, l=4), because their gates see only Vin, and a pair of native start-assist devices makes dp1 and dp2
   follow p1 and p2 between vpd and gnd until v2 is high enough for the latch. That first swing is what
   moves the aux pump's start gates.

aux_pump
   Two antiphase branches of an inverting and two boosting stages, 96 pF of MIM in all, with taps v2 and
   vaux. Once pumping, every LVT switch gate is driven by a small inverter whose rails are two pump nodes 2 Vin
   apart (3 Vin for the inter-stage switches), so each switch gets about 2 Vin when on and is reversed when
   off. The plates have drive-domain drivers like the main pump's, each pull-up gate bootstrapped by
   ``aux_pullup_gate`` (a coupling MIM from the other phase and a clamp to the plate).

   The start is native. From 0 V every top plate follows its bottom plate down to vpd, so the LVT switches
   see almost no drive, and an nfet_01v8_lvt with Vin of drive passes only 47 to 70 pA/um at ss 0 C. Native
   start drivers on both plates and native start switches beside the first two stages carry the pump until v2
   exists. The start pull-downs take their gates from dp1 and dp2 through 125 fF and a clamp to gnd, so
   once v2 is up their off level is about 2 Vin below vpd, where a native leaks picoamps. The start pull-ups
   take theirs from start gates that ride on the first top plate, so each stays about Vin above its plate
   through the whole stroke. The t1-to-t2 transfer is left to the dp-keyed natives, and the v2 taps are
   keyed from dp1b and dp2b, because gates that flip only once the plates have moved let charge run back at
   every edge.

clock_lift
   A 206 fF MIM from each drive-domain transfer phase onto a lifted node with about 22 fF, clamped to gnd by
   an nfet_01v8 gated by the partner node. The lifted high level is 0.85 to 0.9 of 3 Vin.

level_shifter (LC1)
   Two static shifters on vaux with nfet_01v8 pull-downs, a pfet_01v8_lvt latch and weak cross-coupled NMOS
   keepers, so the state holds when the lifted phases decay. Each key follows the opposite latch node through
   two inverters, so a key falls before its complement rises. The buffer PMOS are l=1, because at l=0.5 they
   drew 128 nA from vaux at ff 70 C (71 nA at l=1). The latch PMOS are LVT at l=2: a pfet_01v8 latch passed
   11 nA from vaux 0.83 V at ss 0 C, so each rising latch node lagged and cut the key windows at Vin 0.30 V;
   the LVT passes 200 nA, under half of the pull-down's 464 nA.

pump_core
   Two branches of three 150 pF stages, 50 pF of storage, twelve bottom-plate drivers (nfet_01v8 to vpd,
   nfet_01v8_lvt to gnd with its body on the plate, both gated from the drive domain), eight boosted nfet_01v8
   transfer switches, eight nfet_01v8_lvt cold-start switches beside them, and LC2 on ``vdrv``. Beside each
   direct pull-up sits a second one whose gate is a bootstrap cell keyed by the dq phase nested in the
   pull-up's own phase. By the dq edge the direct pull-up has brought the plate most of the way up, so the
   kick starts from there and the plate reaches gnd even when v2 is low. With v2 at 0.55 V (ss 0 C,
   Vin 0.30 V, 2 uA) the direct pull-ups alone left the plates 60 to 80 mV short of gnd. The wire loads come
   from the drawn core (see below).

   The gate cell of S1 to S3 is a coupling capacitor Cg (43 fF, about 5 times the switch gate) from the key k
   to the gate, and a clamp Mc from gate to body whose own gate Y is coupled from kb through Cy (9 fF) and tied
   to the body by Mr while the switch gate is high. While k is low, Y sits about 0.85 Vout above the body and
   Mc holds the gate on the body through both plate edges. The body is at its on-phase level when k rises, so
   the gate ends up about 0.8 Vout above that level, not Vout - Vin as with a boost capacitor that lets go
   before the body jumps. There is no PMOS and no bottom-plate switch in the cell. The cell needs k to fall
   before kb rises, and kb to fall no later than k rises, otherwise Mr drains Y and the clamp is lost. LC2
   and LC1 give that order by taking each key from the opposite latch node. S0 (body on gnd) takes its gate
   straight from the key. LC2 uses L = 0.5 um PMOS, which leak 15 fA at ff 70 C against 0.73 nA at 0.15 um.
   They are pfet_01v8, which keeps LC2 idle while vout is low: with LVT PMOS it switched its key buses from
   vout during the start and the start got slower (Design failures).

   The cold-start switches have the same cell with a wider LVT clamp (``cold_bootstrap_gate``, w=1). Their
   keys come from LC1 on vaux, so at ss 0 C and Vin 0.30 V the clamp's gate sits only 0.36 to 0.38 V above
   the body, where an nfet_01v8 (w=0.42) passes 0.13 nA and left the switch gate about 0.15 V below its body
   when the key rose. The LVT passes 7.7 nA, leaves 0.07 V and adds about 70 mV of drive to each cold-start
   switch (Design failures). The restore Mr stays nfet_01v8, which leaks less from Y.

Drawn core
----------

pump_core is the only drawn block. ``layout/pump_core.tcl`` places the kit's own devices through Magic's
``sky130::`` procedures and draws the wires between them, and ``make layout`` writes
``build/layout/pump_core.gds``. The core is 1320 um by 560 um (0.74 mm2).

.. image:: pump_core_layout.png
   :width: 100%

The six flying capacitors are blocks of 30 um MIM units, five full columns of 14 and one short column of 13
(83 units, 151 pF), with their top plates joined on a metal4 bus above and their bottom plates on one below.
Branch b is branch a mirrored about the centre line, where the 28 storage units (two columns) sit, so both
branches see the same wire lengths. The transfer row runs along the top. Each stage's switch, cold-start switch
and their two gate cells share one isolated p-well on the stage's lower node, in a deep n-well tied to vout,
and the keys run across both branches on thin metal2 buses 2.5 um apart, with no key beside its own
complement. LC2 sits at the output end in the middle. The driver row runs along the bottom: both pull-ups of
a plate, with the bootstrapped one's clamp and restore, in a deep n-well pocket on the plate, its two MIMs
beside the pocket, and every pull-down in one shared well at vpd. The four dq buses run over the vpd well.

``signoff run signoff/core.toml`` checks the drawn core on its own: DRC in the kit's KLayout deck and in
Magic, LVS, extraction, and the row core_vout_loaded, which runs the extracted core alone at Vin 0.40 V and
2 uA from bench phases at the converter's clock, v2 and vaux of each corner (``benches/core.spice``). Magic
extracts 17.6 pF of wiring capacitance in all. The runs of 2026-12-24 passed every check, with Vout of
1.067 V at tt, 1.070 V at slow_cold and 1.086 V at fast_hot.
A planted slip (``tests/cases/clamp_body_on_gnd.patch``, one clamp's ring wired to the gnd rail, which
shorts that stage's well to gnd) fails LVS, as the same run showed. The converter's own rows simulate the
extracted core too, because ``signoff/boost.toml`` lists its layout.

Measurements
------------

The benches write raw files and ``measure/`` computes the figures, so each definition is given once here.

- Steady figures are means over the last 50 whole clock cycles, between rising edges of ``osc``.
- Efficiency is the mean of vout times the load current over the mean power drawn at the vpd pin, both over
  that window. The converter benches start from every node at 0 V; the 2 uA load of steady and overhead is
  stepped on at 150 us.
- Overhead is the power drawn at vpd, less what pump_core draws at its own vpd pin, plus what LC2 draws at
  vdrv.
- The dead-time margin is the smallest time from a transfer gate falling below its body + 0.3 V to the next
  edge of the bottom plate under its body node. An edge is a crossing of half the plate's swing, started
  where the plate last left its level by a quarter of the swing. A plate edge that starts while a gate is
  still above body + 0.3 V counts as a negative margin.
- The stress figure is the largest voltage between any two terminals of any kit device of the IP (MOSFETs
  with their bodies, MIMs, resistors) over the last 50 cycles at Vin 0.50 V with no load. The wiring
  capacitances of the extracted core are not devices and are not judged.
- Leakage is the larger of two currents from the 1.0 V source on vout with the input dark and en low: the
  mean over 2.0 to 2.5 ms after the clock was stopped under light (at 300 us) and the light turned off (at
  350 us), and the mean over 400 to 500 us of a transient started at the dark operating point.

Budgets against the transistors
-------------------------------

The table compares the budgets of the architecture with the CI run of ``signoff run signoff/boost.toml`` of
2026-12-24 (KLU solver), which simulates the extracted pump_core and the schematics of the other blocks. A dash
means the row is not run at that corner.

.. list-table::
   :header-rows: 1
   :widths: 30 16 12 16 12

   * - figure
     - budget
     - tt
     - slow_cold
     - fast_hot
   * - clock at Vin 0.40 V (kHz)
     - 200, 150, 300
     - 156
     - 142
     - 238
   * - clock at Vin 0.30 V (kHz)
     - at least 40
     - 212
     - 71.3
     - 291
   * - Vout at 2 uA (V)
     - 1.064, 1.044, 1.089
     - 1.005
     - 1.021
     - 1.015
   * - efficiency at 2 uA (%)
     - 61, about 53 at fast_hot
     - 66.4
     - 68.8
     - 49.2
   * - vaux and v2 at 2 uA (V)
     - 1.0 and 0.7 at least
     - 1.055 and 0.693
     - 1.071 and 0.706
     - 0.933 and 0.589
   * - overhead power (uW)
     - 0.51
     - 0.541
     - \-
     - \-
   * - full light to 0.9 V (us)
     - about 200
     - 157
     - 174
     - 212
   * - Vin 0.30 V to 0.7 V (us)
     - under 1000
     - 329
     - 659
     - 408
   * - bias settling at 0.30 V (us)
     - under 100
     - 74.3
     - 12.6
     - 30.8
   * - stress at Vin 0.50 V (V)
     - under 1.95
     - 1.73
     - 1.77
     - 1.68
   * - dark leakage (nA)
     - under 5
     - \-
     - \-
     - 0.27

Vout at tt is the lowest of the three, because the clock there (156 kHz) is the slowest at Vin 0.40 V and the
extracted core loses about 20 mV against its schematic. Where a figure misses, the cause is known:

- **vaux and v2 are short at fast_hot (0.933 and 0.589 V), and v2 by 7 mV at tt.** The drive shifter's
  natives at Vgs = 0 load v2 with 360 to 390 nA at 70 C, and the dq-keyed plate pull-ups and the 40 fF
  cold-start coupling added about 40 nA of gate charge on v2 and vaux. Before those two changes vaux was
  1.009 V at fast_hot.
- **The lowest ten-cycle Vout under full light and 2 uA is 0.895, 0.867 and 0.526 V.** The drive domain no
  longer collapses: at tt vout settles at 1.17 V from 450 us to 1.5 ms. The lowest mean is the end of the
  start ramp, because with the 2 uA sink on from 0 V vout passes 1.0 V only at 349 us at tt (366 us at
  slow_cold). At fast_hot the photodiode gives only 0.36 V at 70 C, and vout settles at 0.895 V.

The start at Vin 0.30 V is met at every corner (329, 659 and 408 us) and in all 10 mismatch samples at tt
(292 to 536 us), with the LVT latch in LC1 and the LVT clamps in the cold-start gate cells (Design
failures). Until vout is high enough for LC2 the cold-start switches carry the pump alone.

The steady rows measure a steady state. In the steady runs of the same CI run, read ten cycles at a time over
the last 50 cycles, the means of vout, vaux and v2 stay within these bands:

============ ================== ================== ==================
corner       vout (V)           vaux (V)           v2 (V)
============ ================== ================== ==================
tt           1.0043 to 1.0049   1.0553 to 1.0557   0.6930 to 0.6936
slow_cold    1.0199 to 1.0227   1.0705 to 1.0720   0.7050 to 0.7061
fast_hot     1.0149 to 1.0155   0.9326 to 0.9338   0.5881 to 0.5891
============ ================== ================== ==================

At slow_cold vout falls by 1.6 mV over the first ten cycles of the window and by 1.0 mV over the next ten,
and then stays within 0.6 mV, so the row's mean (1.021 V) lies 0.7 mV above the last thirty cycles. At
fast_hot vout moved by 27 mV between 200 us windows before the native start path, following vaux; it now
moves by 0.6 mV. The LC2 key k1 and the LC1 key c1 keep their ten-cycle means within 2.6 mV at every corner.

Start path at ss 0 C
--------------------

Every device that must switch before vout passes 0.7 V is listed below with the drive it gets and the
current it then carries at ss 0 C and Vin 0.30 V, against what its load needs. The currents are from the
block bench ``benches/blocks/start_devices.spice`` (``signoff sim benches/blocks/blocks.toml start_devices
--corner slow_cold --at vdd=0.30``, schematic, run of 2026-12-23), each device alone at the drive given and
0.1 V across it. The loads assume a 40 kHz clock, so a quarter period of 6.25 us, and the levels of the
start, v2 = 0.55 V and vaux = 0.83 V (block start_path at slow_cold, Vin 0.30 V).

.. list-table::
   :header-rows: 1
   :widths: 26 24 16 12 22

   * - device
     - kind and size (um)
     - gate drive (V)
     - current
     - load needs
   * - bias source unit
     - pfet_01v8_lvt 4/1
     - Vsg 0.30
     - 0.65 nA
     - sets the clock
   * - ring switch
     - nfet_05v0_nvt 0.42/8
     - 0.30
     - 32 nA
     - 2.6 nA (four sink units)
   * - shifter latch pull-down
     - nfet_05v0_nvt 1/4
     - 0.30
     - 335 nA
     - 2.9 nA (series PMOS)
   * - shifter start assist
     - nfet_05v0_nvt 1/2
     - 0.30
     - 719 nA
     - 12 nA (0.25 pF on dp)
   * - aux start driver
     - nfet_05v0_nvt 7/2
     - 0.30
     - 5.4 uA
     - 2.3 uA (48 pF by Vin)
   * - aux start switch to gnd
     - nfet_05v0_nvt 8/2
     - 0.30
     - 6.2 uA
     - 1.0 uA (20 pF by Vin)
   * - aux LVT switch, pumping
     - nfet_01v8_lvt 2/0.15
     - 0.60
     - 335 nA
     - carried by the natives until v2 is up
   * - clock-lift clamp
     - nfet_01v8 0.42/0.15
     - 0.72 (lifted)
     - 68 nA
     - 22 fF node
   * - LC1 pull-down
     - nfet_01v8 1/0.15
     - 0.72 (lifted)
     - 464 nA
     - 200 nA (latch PMOS)
   * - LC1 latch pull-up
     - pfet_01v8_lvt 0.42/2
     - Vsg 0.83 (vaux)
     - 200 nA
     - 83 nA (a latch node of about 10 fF by vaux in 0.1 us, estimated)
   * - main plate pull-down
     - nfet_01v8 5/0.15
     - 0.85 (v2 + Vin)
     - 45.6 uA
     - 7.3 uA (153 pF by Vin)
   * - main plate pull-up, direct
     - nfet_01v8_lvt 5/0.15
     - 0.55 (v2), plate 0.1 V short
     - 4.5 uA
     - 2.4 uA (last 0.1 V)
   * - main plate pull-up, bootstrapped
     - nfet_01v8_lvt 5/0.15
     - 0.72
     - 7.3 uA
     - 2.4 uA (last 0.1 V)
   * - main cold-start switch
     - nfet_01v8_lvt 1.5/0.15
     - 0.66 (0.8 vaux)
     - 1.0 uA
     - 0.14 uA (70 nA load and 50 pF to 0.7 V)
   * - cold-start gate clamp
     - nfet_01v8_lvt 1/0.15
     - 0.48 (Y 0.38 V above the body, gate 0.1 V below it)
     - 7.7 nA
     - 2.2 nA (about 55 fF by 0.1 V in the 2.5 us before the body falls)

Every native and every drive-domain device has at least twice the current its load needs, and so does the
cold-start gate clamp. Because its gate Y is kicked by an LC1 key of only vaux, the cold-start gate still
sits about 0.07 V below its body when the key rises (0.15 V with an nfet_01v8 clamp). The cold-start switch
of the first stage then gets 0.577 V of drive while its key is high, rather than the 0.66 V of the row
above (probe run below, means over 550 to 650 us). With the LVT latch, LC1's keys are high as long as the
lifted phases, 0.21 of each period at slow_cold.

The start budget in clock cycles comes from ``benches/blocks/cold_start_probe.spice``, the cold_start deck
with its inner nodes saved, run with ``signoff sim`` as a bench of a copy of ``signoff/boost.toml``, so on the
extracted core (slow_cold, Vin 0.30 V, 69 kHz, 2026-12-24):

=============================== ========== =========
step                            time (us)  cycles
=============================== ========== =========
bias settled                    13         1
v2 passes 1.6 Vin               215        15
vaux passes 2.4 Vin             304        21
vout passes 0.1 V               339        23
vout passes 0.6 V               530        37
vout passes 0.7 V (row)         659        45
1 ms row limit                  1000       69
=============================== ========== =========

The aux supplies take a third of the budget, and the main pump then needs about 25 cycles to bring vout to
0.7 V. Before the LVT latch and clamp, vout passed 0.6 V at 885 us and levelled off at 0.622 V.

Crossings
---------

Each block's shortest bench was run once outside CI at the crossings that the specification's ranges allow
(``make crossings``, ``benches/blocks/crossings.toml``, schematic, runs of the present circuit, KLU solver:
pump_core_steady of 2026-12-24, the others of 2026-12-23). The slow transistors are taken at 0 C and the
fast ones at 70 C, where each is furthest from its passives. Vin is 0.40 V unless named.

.. list-table::
   :header-rows: 1
   :widths: 22 20 20 20 18

   * - crossing
     - clock_chain
     - lift_shift
     - pump_core_steady
     - start_path
   * - ss, res high, cap low
     - 240 kHz, margin +5.5 %
     - lift 1.042 V
     - 1.086 V, 87.1 %
     - v2 0.729 V, vaux 1.106 V
   * - ff 70 C, Vin 0.30 V
     - 302 kHz, +6.7 %
     - 0.791 V
     - 0.782 V, 84.5 % (default solver)
     - no start from 40 kHz phases
   * - ss 0 C, Vin 0.50 V
     - 135 kHz, +5.8 %
     - 1.232 V
     - 1.409 V, 88.3 %
     - v2 0.911 V, vaux 1.380 V
   * - ss, res low, cap low
     - 278 kHz, +5.6 %
     - 1.042 V
     - 1.086 V, 87.1 %
     - v2 0.729 V, vaux 1.106 V
   * - ff, res high, cap high
     - 202 kHz, +5.8 %
     - 0.987 V
     - 1.109 V, 87.9 %
     - no start from 40 kHz phases

Every phase is present at every crossing, and the smallest decode margin is +5.5 % of the period. The lift,
LC1 and pump_core benches hold no resistor, so res low and res high give the same figures there. The aux
pump's block bench does not start at either ff crossing from 40 kHz bench phases, as at the locked fast_hot
corner: the clamp of each start pull-down's gate lets it creep back toward gnd during a 10 us phase at 70 C.
At its own clock there (about 290 kHz) it starts, and the converter's cold_start at fast_hot brings up v2 and
vaux. The case is listed in ``signoff/pending``. With the KLU solver pump_core_steady stops at the ff 70 C,
Vin 0.30 V crossing with "timestep too small" at 9.68 us, on this circuit and on the one before the LVT start
devices alike; ngspice's default solver runs it (a copy of ``crossings.toml`` without ``klu``), and that
figure is in the table.

Pump switches at ss 0 C
-----------------------

*Block* run of the first cut (``benches/blocks/pump_core_steady.spice`` at slow_cold, Vin 0.30 V, 2 uA, ideal phases), late in
each on phase:

====================== ============== ======================= ======== ========
switch                 device         Vgs (V)                 Vsb (V)  Vth (V)
====================== ============== ======================= ======== ========
s0_a, s0_b             nfet_01v8      0.00                    0.00     0.76
s1_a / s2_a / s3_a     nfet_01v8      -0.08 / -0.15 / 0.06    0.00     0.76
s1_b / s2_b / s3_b     nfet_01v8      -0.07 / 0.02 / -0.09    0.00     0.76
cs0_a, cs0_b           nfet_01v8_lvt  0.81                    0.00     0.69
cs1 to cs3, both       nfet_01v8_lvt  0.76 to 0.77            0.00     0.69
====================== ============== ======================= ======== ========

At this corner LC2 does not switch, because vout is only 0.68 V and its pfet_01v8 latch and buffers sit far
below their 1.0 V threshold. The pump then runs on the cold-start switches alone. Even with a working LC2 the
main switches would get only about 0.55 V of drive at this vout. Every body sits on its switch's lower node,
so Vsb is zero by construction.

Behavioural model
-----------------

``model/converter.py`` gives the converter's steady output, input current and efficiency, the photodiode's
operating point and the cold start, from nine figures of one corner. The steady output is

    Vout = 3 (Vin k - Req (Iout + Igate)),    k = Cfly / (Cfly + Cp),    Req = Rsw + 1 / (f Cfly)

where Igate = n (1/2) f sum(C) Vout is what LC2 draws from vout to boost the gates (n = 2 edges a cycle).
The input current is three times what the ladder delivers, plus f Cplate Vin for the bottom plates and the
overhead of the clock, the aux pump and the shifters, which scales with f Vin because it is switched charge.
The clock follows Vin as a power law through the corner's two clock runs. Each term is a named function,
and ``tests/test_model.py`` checks the known answers: ideal switches give 3 Vin k, and doubling f halves the
1 / (f Cfly) term.

The model bench (``measure/model_bench.py``, bench ``model`` of ``signoff/boost.toml``) takes the figures
from block runs at the bench's corner, each on the same netlists as the converter's rows (the extracted
pump_core, the schematics of the other blocks):

- the clock alone (``benches/clock.spice``) at the bench's input, which sets the length of the next run,
  and at the other input (0.30 V), for the clock's exponent;
- every block but pump_core at 2 uA, loaded with pump_core's extracted port wiring and gates
  (``benches/model/drive.spice``): the clock, each phase's timing as a share of the period, v2, vaux, the
  lifted level, the overhead current, and the time at which vaux passes 0.9 of its final level, which is
  when the model's pump starts;
- pump_core alone at 2 uA, driven by bench phases at exactly that timing and those levels
  (``benches/model/core.spice``): Req from the output, Cplate from the input current beyond three times the
  output, sum(C) from LC2's current, and the capacitance of one MIM unit from a lone unit charged by 1 nA;
- Cfly and Cp read from the extracted netlist: the units and the wiring between each top and bottom plate
  make Cfly, every other capacitor on a top plate makes Cp. The switches' junctions are not counted.

Rsw is then Req less 1 / (f Cfly). The bench finally runs the converter's own steady deck and prints
``model.vout_error_mv``, the distance between the model's Vout at Vin 0.40 V through 1 kOhm and 2 uA and the
transistors'. The parameters below come from ``make model`` runs of 2026-12-24 (block runs at Vin 0.40 V,
KLU solver); the model bench of the CI run of the same day gives the same figures.

================================== ============ ============ ============
parameter                          tt           slow_cold    fast_hot
================================== ============ ============ ============
clock at 0.40 V (kHz)              152.1        142.3        231.3
clock exponent                     -1.16        2.43         -0.82
Cfly, both branches (pF)           303.7        340.6        268.9
k = Cfly / (Cfly + Cp)             0.9991       0.9992       0.9990
Req at 2 uA (kOhm)                 28.2         25.7         24.5
Rsw (kOhm)                         6.56         5.10         8.44
sum(C) of LC2's gates (pF)         0.718        0.745        0.701
Cplate (pF)                        9.35         9.50         9.17
overhead at 0.40 V (uA)            1.03         0.94         3.40
cold-start switches' Rsw (kOhm)    6.26         4.68         12.9
pump start delay (us)              50.4         110.0        33.1
================================== ============ ============ ============

The clock speeds up at the lower input at tt and fast_hot (212 and 291 kHz at 0.30 V), because the bias
holds the ring's stage current and a smaller swing is charged sooner. At slow_cold the bias sits at its rail
and the current falls with Vin. k is 0.999 because Magic extracts little wiring capacitance from a top plate
to anything but its own bottom plate; the switches' junctions, which would add to Cp, are not counted. The
bottom plates' swing is in Cplate. The model's overhead at tt (0.41 uW) is less than the overhead row's
0.541 uW because that row also counts LC2, which the model carries in its gate term (about 0.11 uW).

At Vin 0.40 V and 2 uA the model agrees with the transistors within the specification's 30 mV at every
corner (model bench in the CI run of ``signoff run signoff/boost.toml`` of 2026-12-24). The efficiency is
within 2.3 points.

================================ ============ ============ ============
figure                           tt           slow_cold    fast_hot
================================ ============ ============ ============
Vout, model (V)                  0.999        1.008        1.009
Vout, transistors (V)            1.005        1.021        1.015
model.vout_error_mv              5.4          12.7         6.3
efficiency, model (%)            64.2         66.7         48.3
efficiency, transistors (%)      66.4         68.8         49.2
pump_core alone, model timing    0.9998       1.016        1.018
================================ ============ ============ ============

The last row is pump_core alone under bench phases at the drive side's own timing, from which Req is
fitted, and it lies within 6 mV of the converter. The row core_vout_loaded of ``signoff/core.toml`` reads
54 to 68 mV higher (1.067, 1.070 and 1.086 V), because ``benches/core.spice`` opens each transfer switch
for 0.41 of the period where the converter's q phases give 0.16 to 0.17, and its p phases span 0.49 of the
period against 0.38 to 0.39. That bench is optimistic by this much; its row stays as locked.

The cold start steps the ladder half a period at a time from every node at 0 V: each transfer settles by
1 - exp(-t / RC) through the cold-start switches until vout passes 0.6 V (the handover of the plan) and
through the main switches after that, and nothing pumps until the pump start delay. The input is either a
fixed Vin or the photodiode's operating point at the load. For the cold-start switches the ``--start`` mode
of the model bench (``benches/model/model.toml``, run by ``make model``) fits a second Req from a core run
at 0.1 uA with LC2 fed from gnd, so that the main switches stay open. The comparison below is with the
transistor runs of ``make datasheet`` at tt and, at the other corners, the CI runs; the model figures are
from the ``make model`` runs of 2026-12-24 at the same input.

============================================ ============== ============== ==============
Vout past the threshold, from 0 V            tt             slow_cold      fast_hot
============================================ ============== ============== ==============
full light to 0.9 V, 1 MOhm: transistors     157 us         174 us         212 us
full light to 0.9 V, 1 MOhm: model           97 us          127 us         80 us
Vin 0.30 V to 0.7 V, 10 MOhm: transistors    329 us         659 us         408 us
Vin 0.30 V to 0.7 V, 10 MOhm: model          793 us         1524 us        856 us
cold-start switches' Req at Vin 0.30 V       233 kOhm       352 kOhm       257 kOhm
============================================ ============== ============== ==============

The model's start under full light is 27 to 62 % faster than the transistors'. It takes the aux pump's
delay and the switch resistances from runs at Vin 0.40 V, and the cause of the difference has not been
run down. At Vin 0.30 V the model is two to two and a half times slower than the transistors at every
corner. Its cold-start switches have one resistance, fitted at 0.1 uA near vout 0.77 to 0.83 V; lower on
the ramp the stage bodies are lower and the switches likely conduct better. These start times are
estimates; the start rows are judged on the transistors.

Under the photodiode the model's curves against load come from ``model/datasheet.py`` (``make datasheet``),
and the transistor points from the light bench of ``benches/model/model.toml`` at tt: the photodiode at
one irradiance from every node at 0 V, the load stepped on at 200 us, the mean of the last 50 cycles of a
2 ms run. The model stops a curve at the last load with an operating point at an input of at least 0.25 V.

====================== ========= ================================ ================================
irradiance (mW/cm2)    load (uA) transistors: Vin, Vout, eff.     model: Vin, Vout, eff.
====================== ========= ================================ ================================
0.6                    0.25      0.398 V, 1.146 V, 22.3 %         0.430 V, 1.254 V, 27.0 %
0.6                    0.5       0.317 V, 0.809 V, 35.1 %         no operating point
1.22                   1         0.451 V, 1.217 V, 57.1 %         0.455 V, 1.256 V, 56.2 %
1.22                   2         0.306 V, 0.445 V, 39.0 %         no operating point
2.43                   2         0.473 V, 1.153 V, 64.9 %         0.481 V, 1.229 V, 64.9 %
2.43                   4         0.405 V, 0.789 V, 57.3 %         0.433 V, 0.926 V, 61.7 %
====================== ========= ================================ ================================

The model places the collapse at tt between the same loads as the transistors at 0.6 and 1.22 mW/cm2
(0.40 and 1.70 uA), and its efficiency is within 1 point where the converter runs normally. Its Vout is
39 to 137 mV high under the photodiode, where the input is above the 0.40 V of its fit. There the transistors'
clock (115 kHz at 0.473 V, 124 kHz at 0.451 V) is 7 % slower than the model's power law gives. At
0.6 mW/cm2 vout was still rising at 800 us (0.795 V at 0.25 uA), so the bench runs 2 ms.

Planted faults
--------------

Each [[fault]] of the sign-off configurations is a patch of a slip a designer could make, which the faults
check applies to a copy of the project; the row named must then fail. The figures are from ``signoff sim``
runs of 2026-12-23 on the patched copy, beside the committed circuit's; the clock and bias figures are of
blocks that the LVT start devices did not change, and the model bench's was run again on the present circuit.

.. list-table::
   :header-rows: 1
   :widths: 26 24 16 34

   * - patch
     - slip
     - row that fails
     - figure with the slip, against without
   * - ``tests/cases/ring_load_oversized.patch``
     - the MIM load of ring stage 3 drawn 12 um square instead of 1.2 um
     - clock_low_input
     - 79.6, 22.2 and 132 kHz at tt, slow_cold and fast_hot, Vin 0.30 V, against 212, 71.3 and 291 kHz.
       The model bench (``make model`` form, tt, Vin 0.40 V) sees the same slip: the drive side's clock
       falls from 152 to 58.7 kHz, and the Req fitted to pump_core under that timing, 52.4 kOhm, lies below
       1 / (f Cfly) = 56.1 kOhm, so the bench stops with an error (exit 2)
   * - ``tests/cases/bias_compensation_on_vpd.patch``
     - the bias reference's compensation MIM returned to vpd instead of gnd
     - bias_startup
     - 140 and 199 us at tt and slow_cold, against 74.3 and 12.6 us (fast_hot 15.7 us against 30.8 us)
   * - ``tests/cases/clamp_body_on_gnd.patch`` (``signoff/core.toml``)
     - one gate clamp's ring wired to the gnd rail in the core's layout script
     - LVS
     - that stage's isolated well is shorted to gnd, which LVS reports

Run time
--------

Every configuration runs ngspice with its KLU solver (``klu`` in the [spice] options). On the steady deck at
tt, beside at most one other run, ngspice took 216 s with its default solver and 177 s with KLU on the circuit
before the LVT start devices, and the figures agree: Vout 1.00319 against 1.00317 V, efficiency 66.33 against
66.46 %, clock 156.21 against 156.24 kHz. A step limit of 100 or 200 ns in place of 50 ns did not shorten
cold_start at tt (both runs were still going after 333 s beside three other runs, where the 50 ns run had
taken 285 s beside one), so the limit stays at 50 ns. A 1 us step limit on light_loaded's deck left vaux at
0 V after 100 us, where the 200 ns limit gives 0.74 V, so that limit stays too.

signoff starts the runs in the order of the rows that read them, locked rows first, so light_loaded, whose
row is our own, starts only when every locked row's runs have started, 10 to 11 minutes into the run. Its run
at fast_hot (12.0 minutes) then ends the converter's sign-off. The time of each run in the clean-clone CI run
of 2026-12-24, from its folder's file times, with up to eleven runs on the eight processors in the first four
minutes (both configurations at once) and eight after that:

==================================== ========== ========== ==========
run (minutes)                        tt         slow_cold  fast_hot
==================================== ========== ========== ==========
light_loaded                         9.0        8.3        12.0
model                                6.2        6.0        6.8
cold_start, Vin 0.30 V               2.4        1.7        3.2
cold_start, 10 samples at tt         1.3 to     \-         \-
                                     5.0
cold_start, Vin 0.25 V (stretch)     3.6        \-         \-
power_up                             3.4        3.4        4.4
steady                               3.1        3.1        4.1
stress, Vin 0.50 V                   3.4        3.7        4.3
leakage, hold                        \-         \-         3.9, 3.0
overhead                             3.3        \-         \-
full_light                           1.1        1.0        1.9
clock, bias_start                    under 0.1  under 0.1  under 0.1
core (``signoff/core.toml``)         3.0        3.1        2.2
==================================== ========== ========== ==========

Each cold_start run stops once vout passes 0.71 V, so a run takes about as long as its start: the slowest
sample passes 0.7 V at 536 us and takes 5.0 minutes (303 s). Only the stretch run at Vin 0.25 V simulates the
whole 1 ms. The whole ``.ci/run`` took 23 minutes 34 s, of which boost.toml's spec check took 1403 s with
core.toml beside it; a second clean-clone run, after text changes only, gave the same figures in 26 minutes 20
s, with every run 10 to 17 % slower on the machine that hour. Before the LVT start devices, when eight of the
ten samples and the slow_cold and fast_hot runs simulated the whole 1 ms, three clean-clone runs took 31 to 35
minutes and light_loaded started 17 to 20 minutes in; with the first, narrower LVT clamp (w=0.42) one took 24
minutes 57 s. Over the plan's 5 minutes of one core for a bench are light_loaded, which simulates 1.5 ms of
the whole converter by its row's definition, the model bench, which runs its block decks and then the
converter's steady deck, and by 3 s the slowest mismatch sample.

Design failures
---------------

Each row is a failure met while designing, with its cause and the fix. The run that showed it is named where
it is a committed bench.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - what failed
     - cause
     - fix
   * - First bias (a beta multiplier with a PMOS diode) gave 180 nA at ff 70 C and 1.7 nA at ss 0 C, 0.30 V.
     - pfet_01v8_lvt leaks 74 nA/um with no drive at ff 70 C and needs almost 0.3 V for a few nA at ss 0 C.
     - An NMOS amplifier drives the PMOS gate, so it can span 0 to Vin.
   * - The amplified bias loop oscillated between 0.35 and 92 nA at tt.
     - Two high-impedance nodes with the compensation on the gate.
     - PMOS diode load on the gate, 0.45 pF on the error node.
   * - The bias stayed at zero at ss 0 C, 0.30 V.
     - The compensation on the gate slowed the start-up device, and the error node followed vpd down.
     - The compensation moved to the error node, whose MIM to gnd now starts the loop.
   * - Every block drew microamps, and the first pump_core run stopped with "timestep too small".
     - The kit's diode_pw2nd_05v5 and ps2dn models, placed as isolated-well and deep n-well junctions, carried
       microamps near zero bias inside a subcircuit transient, though a standalone run gives picoamps. The
       cause was not found.
     - The well junctions are left out of the schematic (source and drain junctions stay). They are open
       until extraction; by the standalone figures they add about 0.1 nA to the dark leakage.
   * - pfet_01v8_lvt w=4 nf=4 l=0.5 stopped ngspice at ff 70 C.
     - A model bin with a negative Vsat.
     - w=1, m=4 instead.
   * - q1 and q2 never pulsed when each q was decoded from adjacent ring taps.
     - Slow starved edges swallowed the one-edge pulse.
     - Every phase is a NOR of one node and the complement of another: two-edge q windows inside four-edge p
       windows.
   * - Nesting at fast_hot fell to 0.1 to 0.8 % of the period, and p1's duty to 22 %.
     - The decode gates switched near gnd, because the LVT PMOS is hundreds of times stronger per um than
       the LVT NMOS at mid-swing.
     - Wider decode NMOS (12 and 6 um) and four bias units per ring stage to restore the clock.
   * - dp1 and dp2 overlapped by 5 to 10 % of the period at the drive shifter's outputs.
     - The outputs rose fast but fell only as fast as a weak latch PMOS (500 ns at tt).
     - A shifter whose pull-up is gated by the node's own input, so it sees 2 Vin while its NMOS pulls down.
       Weak keepers (never flipped at ss 0 C) and a self-timed pull-up (oscillated at tens of MHz) were tried
       and dropped.
   * - The first aux pump never left 0 V.
     - The first plate edge pulled t1 below gnd, and the gate nodes followed their rails.
     - A pfet_01v8_lvt from gnd to t1 starts the first stage.
   * - The aux pump gave vaux 0.93 V and v2 0.64 V at tt, at 0.73 uW.
     - Its nfet_01v8_lvt plate pull-downs had only Vin of gate drive, so the plates crept for about 1 us and
       the self-timed stages shorted into each other.
     - Drive-domain plate drivers like the main pump's. Wired straight to dp1/dp2 they stalled the pump at
       v2 = 0.15 V (both dp high below 0.5 V of v2), so they are keyed by an SR latch set by the rising
       edges of dp1 and dp2, with input-domain resets for the start.
   * - Stress of 2.8 to 6.4 V on the aux pump's edge-pulse stack nodes.
     - Trapezoidal ringing on bare nodes between two off PMOS; gear integration showed none.
     - 2 fF wire-load estimates on those nodes, and gear integration in every run.
   * - LC2 drove k1b 0.35 V below gnd at slow_cold, Vin 0.50 V (1.85 V from vdrv to k1b).
     - The channel charge of a long Mr (L = 1 um) coupled through Y and Cy into the key line.
     - Mr is 0.42/0.15 um.
   * - The steady bench, started at a DC operating point with initial conditions, collapsed vpd to -0.1 V.
     - At DC the ring does not run, so the operating point left dp1 and dp2 both high and every plate's
       pull-down and pull-up on together.
     - Converter benches start from every node at 0 V; the steady load is stepped on at 150 us.
   * - At power-up vout stopped near 0.4 V (signoff power_up at tt, first integration).
     - The shifter's dq and dqb overlapped by 20 to 40 ns, so a lifted node rose while its clamp (gated by
       its partner) was still on. lq1b and lq2 never left gnd, and LC1's keys froze.
     - dq and dqb come from cross-coupled NOR gates, so each rises only after the other has fallen.
   * - The cold-start gates sat 0.33 V above their bodies in the off phase (steady at tt, dead_time_ns read
       0.3 ns).
     - LC1 took each key straight from its own latch node, so a key rose before its complement fell. Mr then
       drained Y and the clamp was lost.
     - Each LC1 key follows the opposite latch node through two inverters.
   * - The dead-time measurement first read -930 ns at tt.
     - The charge drawn through a plate driver when a switch closes dips the plate by 9 to 12 % of its swing,
       which the measurement took for an edge.
     - An edge is a half-swing crossing that starts where the plate left its level by a quarter of the swing.
   * - The ring stuck with osc at -0.05 V at fast_hot, Vin 0.30 V (signoff clock).
     - At ff 70 C the l=0.35 pull-up switch leaks as much as the top current source, so the switching point
       sat near gnd with both sources in triode.
     - A four-unit sink against three units on top. Six units also started it but broke the fast_hot nesting.
   * - The clock ran at 586 kHz at fast_hot against 206 kHz at tt, and efficiency there was 39.6 % (signoff
       steady).
     - The bias PMOS (w=1, l=0.5) leaked 10.6 nA at ff 70 C with no gate drive, so the bias loop sat at its
       rail and the current was set by leakage (13.4 nA against about 8 nA).
     - w=4, l=1 bias units (1.9 nA floor), and an l=1 amplifier load to keep 4.7 nA at tt, 0.30 V.
   * - The aux pump does not start at Vin 0.30 V at any corner (signoff cold_start; block aux_loop at 120 kHz
       and 17 kHz).
     - Besides the weak plate pull-downs, the t1-to-t2 switch is gated from t3, which never charges, so the
       t2 nodes stay below gnd even with ideal plate drivers.
     - Three attempts failed first: 1000 um input-domain pull-downs (v2 0.09 V); a doubled clock from
       p1b/p2b (its clamps get only Vin, so it stayed near gnd); a rectified supply driving 80 um pull-downs
       plus a PMOS beside the t1-to-t2 switch (v2 0.28 V at tt, 0.30 V, but vaux fell to 0.963 V and the
       input power rose to 0.93 uW). The native start path (start drivers and start switches of
       nfet_05v0_nvt, gates coupled from dp1 and dp2) starts it: v2 0.553 V and vaux 0.836 V at slow_cold,
       Vin 0.30 V, from bench phases at 40 kHz (block start_path).
   * - p1 and p2 overlap by about 57 ns a cycle at fast_hot, Vin 0.30 V (block clock_chain).
     - osc swings only to -0.16 V there because the pull-up switch still leaks, which skews the decode.
     - Open with the committed ring. w=1, l=0.5 pull-up switches halve it but cost 20 % of the clock at tt.
   * - LC2 does not switch at slow_cold, Vin 0.30 V (block), and the converter does not start at slow_cold.
     - The aux pump does not start there: its input-domain pull-downs get only Vin of gate drive (47 pA/um at
       0.30 V), and the drive shifter needs about 0.5 V of v2.
     - The native start path (row above) brings v2 up at slow_cold. The converter there then stopped on the
       clock's missing q2 (below).
   * - The t1-to-t2 LVT switches of the aux pump took a quarter of its power, and v2 sat at 0.68 V at tt
       (block aux_diag).
     - Their gate came from h, which flips only after the plates have moved, so each edge shorted Ca2's rising
       top plate back into Ca1's falling one.
     - Those switches are gone and the dp-keyed natives carry the transfer; the v2 taps are keyed from dp1b
       and dp2b. v2 0.735 V and efficiency 79.8 % at tt (steady, committed clock).
   * - vaux was 0.98 V at fast_hot.
     - LC1's l=0.5 LVT buffer PMOS drew 128 nA from vaux at ff 70 C.
     - l=1 (71 nA). vaux 1.009 V, steady within 2 mV over 50 us windows.
   * - The aux pump does not start at fast_hot, Vin 0.30 V, from 40 kHz bench phases (block start_path).
     - At ff 70 C the clamp of a start pull-down's gate lets it creep back toward gnd during a 10 us phase,
       to about +0.1 V, so it fights the pull-up and the plates sag.
     - None needed at the real clock there (about 290 kHz), where the pump starts (v2 0.47 V, vaux 0.74 V).
   * - The bias_start bench overstated the settling speed.
     - It loaded ibias with one unit instead of the ring's 17, which hid an undershoot.
     - The bench loads ibias like the ring does. The committed bias settles in 16 to 20 us.
   * - The clock_chain bench showed nesting failures as small positive margins.
     - ``compose ... values`` read "6.2e-06 -6.06e-06" as a subtraction, and q edges were searched only after
       their p edge.
     - Pairwise minima and a search that starts an eighth of a period before the p edge.
   * - With v2 at 0.55 V (ss 0 C, Vin 0.30 V, 2 uA) the main pump's plates stayed 60 to 80 mV short of gnd
       and pump_core alone gave 0.32 V extracted (0.60 V on the schematic).
     - The direct pull-ups get only v2 above a plate that is still below gnd.
     - A second pull-up a plate, bootstrapped on the nested dq edge from where the plate has got to. Every
       plate comes within 2 mV of gnd. Vout stays low in that bench for another reason (next row).
   * - In the extracted core at low vout, LC2's keys k1 and k2 never switch (block core bench at v2 0.55 V).
     - The key buses carry about 105 fF of wiring, which LC2 cannot drive from a low vdrv.
     - Open. The cold-start switches carry the start, so no row depends on it; it shows as a slow rise of
       vout between 0.7 V and the point where LC2 takes over.
   * - At tt, Vin 0.30 V, the converter stalled near 0.5 V at 1 ms (cold_start).
     - The cold-start gates got only 0.41 V above their bodies, because their 15 fF coupling capacitors
       shared the kick with 8 fF of extracted wiring, and the LC1 key windows are about 0.5 us long at 0.30 V.
     - 40 fF coupling capacitors: vout passes 0.70 V at about 900 us.
   * - The clock was 17.5 kHz at slow_cold, Vin 0.30 V, with native ring switches and 4 um MIM stage loads
       (signoff clock).
     - The loads were most of each stage's capacitance, and the bias is at its rail there (0.52 nA a unit).
     - The loads went to 1.2 um (next rows).
   * - With native ring switches the q phases started before and ended after their p phases (tt -7.6 %,
       fast_hot -18 %), and the converter gave 0.912 V at tt.
     - A native does not turn off at Vgs = 0, so the taps stopped 30 to 135 mV short of gnd and the decode's
       LVT pull-downs lost their drive.
     - Native pull-downs in the decode too (complements l=4, NORs l=2 to split the skew between the corners),
       l=8 ring switches, four sinks a stage. Every margin is +5.4 % or more.
   * - q2 was missing at every ss 0 C corner, and the converter did not run at slow_cold (block clock_chain,
       steady).
     - The w=12 nfet_01v8_lvt complement fell in several microseconds at 0.30 V, which closed q2's window.
     - The native decode of the row above.
   * - The model bench's drive run ended before vaux had settled at fast_hot, and its pump start delay read
       the end of the run.
     - The start was taken where vaux passed 2.4 Vin, which vaux never reaches at fast_hot (0.937 V at 0.40 V).
     - The start is where vaux passes 0.9 of its mean over the last 50 cycles.
   * - The model bench's phase timing jumped by a whole period from one corner to the next.
     - dp1's own rise, taken as the start of its cycle, sometimes fell a few nanoseconds ahead of the
       reference edge and was then counted in the next cycle.
     - A rise up to 2 % of a period ahead of its reference edge belongs to that cycle (``phase_timing``).
   * - The model's first Vout was 64 mV above the transistors at tt, where it took pump_core's Req from
       ``benches/core.spice``.
     - That bench's transfer windows (0.41 of the period) are more than twice the converter's (0.16 to 0.17),
       so the core fitted there has a lower Req than in the converter.
     - The model bench drives pump_core at the drive side's own timing and levels (``benches/model/core.spice``):
       4.4 mV at tt.
   * - A clean-clone CI run failed on time-outs of steady, overhead, leakage, hold, stress and power_up.
     - Block and model runs of our own shared the eight cores with it, so each bench took two to three times
       as long.
     - CI runs alone on the machine; the same circuit had passed in 39 minutes.
   * - Listing the longest benches first in ``signoff/boost.toml`` did not start them first.
     - signoff starts the runs in the order of the rows that read them, locked rows first, so light_loaded
       starts 17 minutes into the run whatever the bench order.
     - None in the configuration, whose benches went back to their order by kind of row; both configurations
       run at once instead, and CI took 31 to 35 minutes; with the faster start at Vin 0.30 V it takes 24
       minutes (Run time).
   * - At Vin 0.30 V vout levelled off at 0.623 V at slow_cold and 0.650 V at fast_hot within 1 ms, and at tt
       passed 0.7 V only at 803 us (cold_start, CI run of 2026-12-23 before the fix).
     - Until LC2 runs, the cold-start switches carry the pump, and they were short of drive twice over. LC1's
       pfet_01v8 latch passed 11 nA from vaux at ss 0 C, so its rising nodes lagged and cut the key windows:
       c1 was high for 0.185 of the period at slow_cold against 0.224 for its lifted phase. The cold-start gate
       cells' nfet_01v8 clamp passed 0.13 nA with its gate 0.38 V above the body, so each kick started about
       0.15 V below the body.
     - An LVT latch in LC1 and an LVT clamp in the cold-start gate cells. In probe runs at slow_cold (with an
       l=1 latch) c1 was high for 0.239 of the period, and a w=0.42 clamp raised the first stage's cold-start
       drive while its key is high from 0.507 to 0.555 V (means over 550 to 650 us), and w=1 to 0.577 V. The
       latch alone gave 571 us at tt and 0.647 V at slow_cold in 1 ms; with the w=0.42 clamp, and the latch
       at l=2 for its ratio to the pull-down, cold_start gave 350, 767 and 426 us at tt, slow_cold and
       fast_hot, but the slowest of the ten mismatch samples passed 0.7 V only at 935 us. The w=1 clamp
       (7.7 nA against 1.7 nA) gives 329, 659 and 408 us, and 292 to 536 us over the samples (CI run of
       2026-12-24).
   * - LVT PMOS (l=2) in LC2 slowed the start at Vin 0.30 V: vout reached only 0.651 V at tt and 0.571 V at
       fast_hot in 1 ms.
     - LC2 then switches its key buses from vout while vout is still low, an estimated 110 nA at tt (four
       buses of about 235 fF with their gate cells, 0.55 V, 212 kHz), more than the 10 MOhm load draws, while
       gates boosted 0.8 vout above their bodies turn the nfet_01v8 switches on only weakly at that level.
     - LC2 keeps pfet_01v8 and stays idle until vout is high; the LC1 and clamp changes above start the
       converter.
