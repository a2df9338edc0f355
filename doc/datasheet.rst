pdboost datasheet
=================

pdboost is a cold-starting 3x switched-capacitor boost converter in SKY130 for an on-chip deep-n-well
photodiode. It takes the photodiode's 0.30 to 0.50 V and makes a supply of at least 1.0 V for a subdermal
implant, and it starts from every node at 0 V with nothing but the photodiode. The photodiode's anode is the
substrate, so the input pin ``vpd`` sits at -Vin. The main pump inverts the input in its first stage and adds
Vin in each of two boosting stages, so Vout is ideally 3 Vin above ground. Every switch on the output path is
an nfet_01v8 in an isolated p-well whose gate is boosted about 0.8 Vout above its own body. The clock runs
from a resistor-defined bias, the cold start runs on the kit's native nfet_05v0_nvt wherever a gate has only
Vin of drive, and no device sees more than 1.95 V at Vin 0.50 V. The efficiency figures count the converter's
own clock and gate drive.

::

    vpd ─┬─> bias_current ─> ring_oscillator ─> nonoverlap ──p, q──> drive_shifter (vpd..v2)
         │                                          │ p               │ dp          │ dq
         │                                          v                 │             v
         ├─────────────────────────────────────> aux_pump <─────dp────┤        clock_lift
         │                                        │ v2, vaux          │             │ lq
         │                                        v                   │             v
         │                                   v2 to drive_shifter      │     level_shifter (LC1, vaux) ─c─┐
         │                                                            v                                  v
         └───────────────────────────────────────────────────────> pump_core ─────────────────────────> vout
                                                     plate drivers (dp, dq), boosted switches, cold-start
                                                     switches, LC2 on vdrv (joined to vout), 51 pF storage

Pins
----

====== ========== ======================================== ==========================================
pin    direction  level                                    function
====== ========== ======================================== ==========================================
vpd    power in   -0.30 to -0.50 V                         photodiode cathode, the input
gnd    ground     0 V                                      substrate and photodiode anode
vout   power out  at least 1.0 V at 2 uA, Vin 0.40 V       boosted supply
en     input      gnd runs, vpd stops                      enable; tie to gnd for always-on
reg    input      gnd or vout                              mode: gnd free-running, vout regulated
====== ========== ======================================== ==========================================

Operating conditions
--------------------

================================ ===================================================================
condition                        range
================================ ===================================================================
input, Vin                       0.30 to 0.50 V at vpd (below gnd)
photodiode                       3.7 to 15 uA (0.6 to 2.43 mW/cm2), 200 pF, 0.50 V open circuit at
                                 full light and 27 C
temperature                      0 to 70 C
load                             up to 2 uA at Vin 0.40 V for Vout of at least 1.0 V
output capacitance               51 pF on chip; the start-up benches add 50 pF
process corners                  tt 27 C; slow_cold (ss, 0 C, res and cap high); fast_hot (ff, 70 C,
                                 res and cap low)
================================ ===================================================================

The photodiode's open circuit rises as it cools, so at 0 C under full light and little load the input
exceeds 0.50 V. The device-voltage figure holds up to Vin 0.50 V only, and above it a device exceeds 1.95 V
at slow_cold.

Electrical characteristics
--------------------------

Each figure is tagged by where it comes from:

- *extracted*: the extracted pump_core (Magic, with wiring capacitance) and the schematics of the other
  blocks (transistors with junction areas), in ``signoff run signoff/boost.toml`` of 2026-12-24 (CI);
- *extracted (present circuit)*: the same views of the present circuit, which adds the regulator, the
  ring's hold gate, and in the start drivers the held phase, the start assists and larger cold-start
  couplings to the circuit of that CI run, in ``signoff sim signoff/boost.toml cold_start --at vdd=0.30``
  of 2026-12-25 at each corner, and for the mismatch samples at slow_cold in ``signoff sim
  signoff/start.toml`` of 2026-12-25;
- *core*: the extracted pump_core alone, in ``signoff run signoff/core.toml`` of 2026-12-24 (CI);
- *schematic*: the schematics of the blocks named, in ``signoff run signoff/boost.toml`` of 2026-12-24 (CI);
- *model*: the behavioural model with the parameters of its block runs, in the model bench of
  ``signoff run signoff/boost.toml`` of 2026-12-24 (CI), or in ``make datasheet`` of 2026-12-24 where said.

The three corners bound the figures for tt, ss and ff transistors, so over them the smallest and largest
figure are the minimum and maximum for those. With skewed transistors (sf, fs) the converter fails to start
at Vin 0.30 V at 0, 27 and 70 C, and under full light it fails to start at sf, and at fs at 70 C. The input
is Vin 0.40 V through 1 kOhm beside 200 pF unless said.

.. list-table::
   :header-rows: 1
   :widths: 30 22 11 11 11 11 11

   * - parameter
     - condition
     - limit
     - tt
     - slow_cold
     - fast_hot
     - source
   * - Vout
     - 2 uA
     - at least 1.0 V
     - 1.049 V
     - 1.056 V
     - 1.063 V
     - extracted
   * - efficiency
     - 2 uA
     - at least 40 %
     - 64.4 %
     - 67.6 %
     - 50.4 %
     - extracted
   * - efficiency, stretch goal
     - 2 uA
     - at least 60 %
     - 64.4 %
     - \-
     - \-
     - extracted
   * - Vout at power-up
     - 500 kOhm and 50 pF, from 0 V
     - at least 1.0 V
     - 1.052 V
     - 1.056 V
     - 1.063 V
     - extracted
   * - start-up at full light
     - photodiode at 2.43 mW/cm2, to 0.9 V into 50 pF and 1 MOhm
     - at most 300 us
     - 159 us
     - 182 us
     - 188 us
     - extracted
   * - start-up at low input
     - Vin 0.30 V, to 0.7 V into 50 pF and 10 MOhm
     - at most 1000 us
     - 237 us
     - 704 us
     - 175 us
     - extracted (present circuit)
   * - start-up at low input, mismatch
     - as above, 10 fixed-seed samples, slowest
     - at most 1000 us
     - 405 us
     - \-
     - \-
     - extracted
   * - start-up at low input, mismatch
     - as above, 5 fixed-seed samples
     - at most 1000 us
     - \-
     - not met: 2 of 5 pass (640 and 662 us)
     - \-
     - extracted (present circuit)
   * - start-up at very low input, stretch goal
     - Vin 0.25 V, to 0.6 V into 50 pF and 10 MOhm
     - at most 1000 us
     - not met: 0.259 V in 1 ms
     - \-
     - \-
     - extracted
   * - overhead power
     - clock, aux pump and level shifters, 2 uA
     - at most 0.8 uW
     - 0.711 uW
     - \-
     - \-
     - extracted
   * - clock frequency
     - Vin 0.30 V
     - at least 40 kHz
     - 249 kHz
     - 82.3 kHz
     - 315 kHz
     - schematic (bias, ring, non-overlap)
   * - clock frequency
     - 2 uA
     -
     - 198 kHz
     - 175 kHz
     - 274 kHz
     - extracted
   * - bias settling
     - Vin 0.30 V, from 0 V, to within 10 %
     - at most 100 us
     - 71.0 us
     - 17.9 us
     - 27.9 us
     - schematic (bias)
   * - largest device voltage
     - Vin 0.50 V, no load
     - at most 1.95 V
     - 1.73 V
     - 1.77 V
     - 1.65 V
     - extracted
   * - dark leakage from vout
     - 1.0 V on vout, en low, dark
     - at most 5 nA
     - \-
     - \-
     - 0.25 nA
     - extracted
   * - model Vout against the transistors
     - 2 uA
     - at most 30 mV
     - 3.4 mV
     - 10.5 mV
     - 4.3 mV
     - model
   * - pump_core alone
     - 2 uA, the converter's phase timing
     - at least 1.0 V
     - 1.048 V
     - 1.053 V
     - 1.067 V
     - core

Dark leakage is judged at fast_hot alone, where it is largest.

Regulated mode
--------------

With reg tied to vout the regulator holds the ring in the dead time while vout is above its threshold, so
at a light load whole cycles are skipped. With reg at gnd the converter runs free and every figure above
applies. The figures below are from ``signoff run signoff/regulated.toml`` of 2026-12-25 (Vin 0.40 V
through 1 kOhm beside 200 pF, 50 pF load, extracted pump_core), and the thresholds from the regulator's
block bench (benches/blocks/regulator.spice, ``signoff sim`` of 2026-12-25).

==================================== ========== ========== ==========
figure                               tt         slow_cold  fast_hot
==================================== ========== ========== ==========
upper threshold, slow rise (V)       1.105      1.118      1.094
lower threshold, slow fall (V)       1.061      1.075      1.033
vout at 0.25 uA, lowest to highest   1.111 to   1.075 to   1.122 to
                                     1.143 V    1.172 V,   1.147 V
                                                window
                                                under one
                                                cycle
vout at 0.05 uA, highest (V)         1.171      1.164      1.169
lowest vout, step from 0.25 to 2 uA  0.827 V    0.608 V    0.939 V
lowest vout, step from 0.05 to 2 uA  0.886 V    0.623 V    0.944 V
regulator current at 0.25 uA (nA)    16.9       13.5       34.6
efficiency at 0.25 uA                36.7 %     \-         \-
full light, 0.25 uA, vout range      1.335 to   1.486 to   1.100 to
                                     1.405 V    1.569 V    1.123 V
==================================== ========== ========== ==========

At tt and fast_hot the mode holds vout inside 1.02 to 1.20 V at steady light loads at Vin 0.40 V, but not
across a step to 2 uA, where vout falls 0.1 to 0.4 V before the bursts start, nor at full light, where the
refresh bursts that v2 needs lift vout toward 3 Vin. At slow_cold the bench's 0.25 uA window (300 to
450 us) is shorter than one regulation cycle, so neither its vout range nor an efficiency stands for
the regulated state there. Held longer at 0.25 uA at slow_cold, vout falls below 1.02 V between bursts,
because hold is released well under the lower threshold. fast_hot's efficiency of 17.0 % is not a row.

.. image:: regulated_efficiency.png

Efficiency against load under the photodiode at tt, from the model (regulated solid, free-running dashed),
with the regulated bench's transistor point at 0.25 uA on Vin 0.40 V (36.7 %, the run above) and the
model's there (32.8 %). The model's parameters are from ``signoff sim benches/model/model.toml
model_regulated`` of 2026-12-25, and doc/regulated_model.md gives them at every corner. The model's refresh
takes 4.5 clock cycles at tt from a held run that holds v2 for 200 us, where the converter refreshes about
every 10 us with one or two clock edges, so its figure is a rough one (``signoff/pending``,
regulated_model).

Curves
------

The curves below are from ``make datasheet`` of 2026-12-24: the model with the parameters of ``make model``
at tt, and transistor runs at tt (the extracted pump_core and the schematics of the other blocks), all with
ngspice's KLU solver as in CI.

.. image:: efficiency_load.png

Vout and efficiency against load under the photodiode, at tt. The lines are the model and the dots the
transistors (light bench: from every node at 0 V, the load stepped on at 200 us, mean of the last 50 cycles
of 2 ms). The converter collapses when the load asks for more than the photodiode gives: the input then
falls to about 0.29 to 0.30 V and vout well below 1.0 V. The model gives the largest load with an
operating point at an input of at least 0.25 V:

==================== ================== ================== ==================
irradiance (mW/cm2)  tt                 slow_cold          fast_hot
==================== ================== ================== ==================
0.6 (3.7 uA)         0.40 uA, 0.321 V   1.10 uA, 0.251 V   none
1.22 (7.5 uA)        1.70 uA, 0.289 V   2.35 uA, 0.266 V   1.10 uA, 0.256 V
2.43 (15 uA)         4.20 uA, 0.312 V   4.85 uA, 0.268 V   3.60 uA, 0.259 V
==================== ================== ================== ==================

Each cell gives the load and the input at that load. At fast_hot the photodiode gives only 0.36 V
open circuit at 0.6 mW/cm2 and 70 C, which the overhead there pulls below 0.25 V. The transistor points at
tt against the model:

==================== ========= ============================ ============================
irradiance (mW/cm2)  load (uA) transistors: Vin, Vout, eff. model: Vin, Vout, eff.
==================== ========= ============================ ============================
0.6                  0.25      0.339 V, 0.982 V, 20.4 %     0.406 V, 1.191 V, 22.2 %
0.6                  0.5       0.298 V, 0.700 V, 32.1 %     0.116 V, 0.332 V, 38.5 %
1.22                 1         0.446 V, 1.248 V, 52.8 %     0.447 V, 1.265 V, 50.8 %
1.22                 2         0.284 V, 0.172 V, 16.1 %     collapsed
2.43                 2         0.474 V, 1.247 V, 64.4 %     0.478 V, 1.284 V, 62.7 %
2.43                 4         0.395 V, 0.893 V, 63.1 %     0.413 V, 0.982 V, 65.7 %
==================== ========= ============================ ============================

At 0.6 mW/cm2 and 0.25 uA the transistors sit just below 1.0 V (0.982 V), where the model gives 1.191 V;
the cause of that gap was not looked into.

.. image:: start_up.png

Start-up from every node at 0 V at tt (transistors, with the model dashed). Under full light vout passes
0.9 V at 159 us, as in CI, and the input delivers 0.73 nJ up to then. At Vin 0.30 V through 1 kOhm vout
passes 0.7 V at 294 us, as in CI, after 0.54 nJ from the input. The model is faster under full light (87 us)
and slower at 0.30 V (664 us). The start-up energy is the integral of the power into the vpd pin up to the
crossing.

.. image:: ripple.png

Output ripple at tt, Vin 0.40 V and 2 uA on the 51 pF storage alone (the steady deck, run by
``make datasheet`` of 2026-12-24): 78.2 mV peak to peak over the last 50 cycles.

.. image:: pump_core_layout.png

The drawn core (``make plot``).

Area
----

The drawn core's bounding box is 1332.9 by 555.2 um, 0.740 mm2 (``make layout``; the row core_area of
``signoff run signoff/core.toml`` of 2026-12-24 reads pump_core.area_um2 from the same GDS). The other
blocks are schematics, so their area is an estimate from their devices: 0.070 mm2 of MIM (0.069 mm2 of it
in the aux pump), 0.0105 mm2 of poly resistor body in the bias, and under 0.002 mm2 of gate. With MIM
spacing, wells, guard rings and wiring we put them at about 0.12 mm2, so the IP is about 0.86 mm2
(estimate).

Limitations
-----------

The open items are listed with their best figures and the attempts made in ``signoff/pending``; the ones
an integrator meets are these.

- Under full light with a 2 uA load applied from the start, vout passes 1.0 V only after 322 us at tt,
  and at fast_hot the photodiode gives only 0.36 V at 70 C, so vout settles at 0.96 V.
- At fast_hot v2 is short of its own target (0.664 V against 0.7 V at 2 uA), and the overhead is 1.32 uW
  (model bench), against 0.54 uW at tt.
- At Vin 0.30 V at slow_cold the start fails with mismatch: three of five fixed-seed samples do not pass
  0.7 V within 1 ms (the best of them reaches 0.690 V).
- At the ss 0 C, res high, cap low crossing Vout at 2 uA is 0.989 V (``make crossings``, extracted core).
- The stretch start at Vin 0.25 V is not met: vout reaches 0.259 V in 1 ms at tt on the extracted core.
- The isolated p-well and deep n-well junctions are not simulated; by a standalone run they would add
  about 30 pA to the dark leakage.
- In regulated mode vout falls below 1.0 V when the load steps to 2 uA, and under full light it rises
  to 1.41 V at tt and 1.57 V at slow_cold (Regulated mode).
- The model's start-up trace steps whole half periods with ideal charge sharing, and under a 1 uA load it
  settles about 3 % below the closed form at tt, so its start times are estimates (Curves).
