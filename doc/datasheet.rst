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

Electrical characteristics
--------------------------

Each figure is tagged by where it comes from:

- *extracted*: the extracted pump_core (Magic, with wiring capacitance) and the schematics of the other
  blocks (transistors with junction areas), in ``signoff run signoff/boost.toml`` of 2026-12-24 (CI);
- *core*: the extracted pump_core alone, in ``signoff run signoff/core.toml`` of 2026-12-24 (CI);
- *schematic*: the schematics of the blocks named, in ``signoff run signoff/boost.toml`` of 2026-12-24 (CI);
- *model*: the behavioural model with the parameters of its block runs, in the model bench of
  ``signoff run signoff/boost.toml`` of 2026-12-24 (CI), or in ``make datasheet`` of 2026-12-24 where said.

The three corners are the limits of the process and temperature range, so the smallest and largest figure
over them are the minimum and maximum. The input is Vin 0.40 V through 1 kOhm beside 200 pF unless said.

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
     - 1.005 V
     - 1.021 V
     - 1.015 V
     - extracted
   * - efficiency
     - 2 uA
     - at least 40 %
     - 66.4 %
     - 68.8 %
     - 49.2 %
     - extracted
   * - Vout at power-up
     - 500 kOhm and 50 pF, from 0 V
     - at least 1.0 V
     - 1.017 V
     - 1.028 V
     - 1.025 V
     - extracted
   * - start-up at full light
     - photodiode at 2.43 mW/cm2, to 0.9 V into 50 pF and 1 MOhm
     - at most 300 us
     - 157 us
     - 174 us
     - 212 us
     - extracted
   * - start-up at low input
     - Vin 0.30 V, to 0.7 V into 50 pF and 10 MOhm
     - at most 1000 us
     - 329 us
     - 659 us
     - 408 us
     - extracted
   * - start-up at low input, mismatch
     - as above, 10 fixed-seed samples, slowest
     - at most 1000 us
     - 536 us
     - \-
     - \-
     - extracted
   * - overhead power
     - clock, aux pump and level shifters, 2 uA
     - at most 0.8 uW
     - 0.541 uW
     - \-
     - \-
     - extracted
   * - clock frequency
     - Vin 0.30 V
     - at least 40 kHz
     - 212 kHz
     - 71.3 kHz
     - 291 kHz
     - schematic (bias, ring, non-overlap)
   * - clock frequency
     - 2 uA
     -
     - 156 kHz
     - 142 kHz
     - 238 kHz
     - extracted
   * - bias settling
     - Vin 0.30 V, from 0 V, to within 10 %
     - at most 100 us
     - 74.3 us
     - 12.6 us
     - 30.8 us
     - schematic (bias)
   * - largest device voltage
     - Vin 0.50 V, no load
     - at most 1.95 V
     - 1.73 V
     - 1.77 V
     - 1.68 V
     - extracted
   * - dark leakage from vout
     - 1.0 V on vout, en low, dark
     - at most 5 nA
     - \-
     - \-
     - 0.27 nA
     - extracted
   * - model Vout against the transistors
     - 2 uA
     - at most 30 mV
     - 5.4 mV
     - 12.7 mV
     - 6.3 mV
     - model
   * - pump_core alone
     - 2 uA, bench phases
     - at least 1.0 V
     - 1.067 V
     - 1.070 V
     - 1.086 V
     - core

Dark leakage is judged at fast_hot alone, where it is largest.

Curves
------

The curves below are from ``make datasheet`` of 2026-12-24: the model with the parameters of ``make model``
at tt, and transistor runs at tt (the extracted pump_core and the schematics of the other blocks), all with
ngspice's KLU solver as in CI.

.. image:: efficiency_load.png

Vout and efficiency against load under the photodiode, at tt. The lines are the model and the dots the
transistors (light bench: from every node at 0 V, the load stepped on at 200 us, mean of the last 50 cycles
of 2 ms). The converter collapses when the load asks for more than the photodiode gives: the input then
falls to 0.31 to 0.32 V and vout well below 1.0 V. The model gives the largest load with an
operating point at an input of at least 0.25 V:

==================== ================== ================== ==================
irradiance (mW/cm2)  tt                 slow_cold          fast_hot
==================== ================== ================== ==================
0.6 (3.7 uA)         0.40 uA, 0.414 V   1.10 uA, 0.259 V   none
1.22 (7.5 uA)        1.70 uA, 0.412 V   2.40 uA, 0.251 V   1.00 uA, 0.258 V
2.43 (15 uA)         4.20 uA, 0.414 V   4.85 uA, 0.279 V   3.50 uA, 0.266 V
==================== ================== ================== ==================

Each cell gives the load and the input at that load. At fast_hot the photodiode gives only 0.36 V
open circuit at 0.6 mW/cm2 and 70 C, which the overhead there pulls below 0.25 V. The transistor points at
tt agree on where the collapse lies:

==================== ========= ============================ ============================
irradiance (mW/cm2)  load (uA) transistors: Vin, Vout, eff. model: Vin, Vout, eff.
==================== ========= ============================ ============================
0.6                  0.25      0.398 V, 1.146 V, 22.3 %     0.430 V, 1.254 V, 27.0 %
0.6                  0.5       0.317 V, 0.809 V, 35.1 %     collapsed
1.22                 1         0.451 V, 1.217 V, 57.1 %     0.455 V, 1.256 V, 56.2 %
1.22                 2         0.306 V, 0.445 V, 39.0 %     collapsed
2.43                 2         0.473 V, 1.153 V, 64.9 %     0.481 V, 1.229 V, 64.9 %
2.43                 4         0.405 V, 0.789 V, 57.3 %     0.433 V, 0.926 V, 61.7 %
==================== ========= ============================ ============================

.. image:: start_up.png

Start-up from every node at 0 V at tt (transistors, with the model dashed). Under full light vout passes
0.9 V at 157 us, as in CI, and the input delivers 0.73 nJ up to then. At Vin 0.30 V through 1 kOhm vout
passes 0.7 V at 329 us, as in CI, after 0.54 nJ from the input. The model is faster under full light (97 us)
and slower at 0.30 V (784 us). The start-up energy is the integral of the power into the vpd pin up to the
crossing.

.. image:: ripple.png

Output ripple at tt, Vin 0.40 V and 2 uA on the 51 pF storage alone (the steady deck, run by
``make datasheet`` of 2026-12-24): 98.9 mV peak to peak a cycle on average, 102.9 mV over the last 50 cycles,
whose means lie between 1.003 and 1.006 V.

.. image:: pump_core_layout.png

The drawn core (``make plot``).

Area
----

The drawn core's bounding box is 1332.9 by 555.2 um, 0.740 mm2 (``make layout``; the row core_area of
``signoff run signoff/core.toml`` of 2026-12-24 reads pump_core.area_um2 from the same GDS). The other
blocks are schematics, so their area is an estimate from their devices: 0.054 mm2 of MIM (0.053 mm2 of it
in the aux pump), 0.0105 mm2 of poly resistor body in the bias, and under 0.001 mm2 of gate. With MIM
spacing, wells, guard rings and wiring we put them at about 0.1 mm2, so the IP is about 0.84 mm2 (estimate).

Limitations
-----------

The open items are listed with their best figures and the attempts made in ``signoff/pending``; the ones
an integrator meets are these.

- Under full light with a 2 uA load applied from the start, vout passes 1.0 V only after 349 us at tt,
  and at fast_hot the photodiode gives only 0.36 V at 70 C, so vout settles at 0.895 V.
- At fast_hot the aux supplies are short of their own targets (vaux 0.933 V, v2 0.589 V at 2 uA), and the
  overhead is 1.35 uW (model bench), against 0.41 uW at tt.
- The isolated p-well and deep n-well junctions are not simulated; by a standalone run they would add
  about 30 pA to the dark leakage.
- The model's start-up trace steps whole half periods with ideal charge sharing, and under a 1 uA load it
  settles about 3 % below the closed form at tt, so its start times are estimates (Curves).
