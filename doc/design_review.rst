pdboost design review
=====================

The architecture (pdboost architecture) was reviewed against the specification alone, by working
concrete cases through it. Each finding below came with a worked failing case. The first review's findings
(1 to 13) were fixed in revision 2 of the architecture before design work started. The second review's cases
(R1 to R5) were found by reading revision 2, and their fixes went into the first cut of the circuits. The
third review's cases (N1 to N5) were found in revision 3, which added the native start and the drawn core.
The last cases (K1 to K4, and V5 from the review of revision 4) were found on the converter that met the
specification. Every case below held for the circuit it was raised against.

The result column names the entry under Results that says what the covering run gave.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 14 14

   * - #
     - failing case
     - severity
     - fix
     - covering run
     - result
   * - 1
     - A PMOS transfer switch from t1 to t2 has 0.40 V of gate drive against a threshold near -1.15 V with its
       well on vout, so C1 never charges C2.
     - blocks every steady and start-up row
     - nfet_01v8 transfer switches in isolated p-wells, body on the lower node, gate boosted about 0.8 Vout
       above the body
     - steady, power_up at every corner; switch table at ss 0 C
     - F1
   * - 2
     - Level shifters see only rising inputs, so the dead time vanishes at the gates while the plates follow
       p1/p2 at once; about 60 pC a cycle is lost.
     - blocks efficiency and start_low_input
     - separate plate phases p and nested transfer phases q, both shifted through the same paths
     - steady prints dead_time_ns (own row dead_time) at every corner; steady at slow_cold 0.30 V and fast_hot
       0.50 V
     - F2
   * - 3
     - A max(vaux, vout) selector is dead at the operating point, so LC1's supply drops and the cold-start
       PMOS turns on backwards.
     - blocks vout_loaded
     - no selector; LC1 runs from vaux; cold-start switches are boosted nfet_01v8_lvt
     - steady; leakage
     - F3
   * - 4
     - A lifted clock of 0.8 Vin flips a latch in about 1 us at slow_cold, longer than the dead time.
     - blocks start_low_input at slow_cold
     - the lift takes the 3 Vin drive-domain clock
     - cold_start at slow_cold; dead-time run
     - F4
   * - 5
     - Bottom-plate pull-ups in the input domain see only Vin and need about 1,500 squares.
     - blocks vout_loaded at slow_cold
     - plates driven from the drive domain (nfet_01v8 pull-down, nfet_01v8_lvt pull-up with body on the plate)
     - steady at slow_cold; overhead
     - F5
   * - 6
     - A cross-coupled aux pump gates each switch with at most Vin at slow_cold, so vaux never rises.
     - blocks start_low_input
     - aux switches driven with 2 Vin on and 0 V off (see R3)
     - aux-pump start at slow_cold 0.30 V (block); cold_start
     - F6
   * - 7
     - LVT shifter pull-downs leak 15 to 80 nA per held branch in the dark at fast_hot.
     - blocks leakage
     - nfet_01v8 pull-downs in LC1 and LC2, driven from the 3 Vin lift
     - leakage at fast_hot
     - F7
   * - 8
     - Full-light start-up is limited by charge: at least 257 us of 300 us at fast_hot.
     - likely blocks start_full_light at fast_hot
     - 50 pF storage; corners take the kit's pairing
     - full_light at every corner
     - F8
   * - 9
     - The 160 to 280 kHz clock window was not derived; the bias goes as T/R.
     - costs margin
     - frequency from the bias law; res_high_po
     - steady prints f_khz at every corner; clock at 0.30 V
     - F9
   * - 10
     - LC1's current from vaux costs at least 0.45 uA at vpd, so the aux pump is 0.23 uW, not 0.15 uW.
     - minor
     - overhead budget corrected to 0.51 uW
     - overhead at tt
     - F10
   * - 11
     - Rsw of 2 kOhm was assumed at every corner; at slow_cold it would be 13 to 15 kOhm.
     - blocks vout_loaded at slow_cold
     - boosted NMOS (1) and drive-domain plate drivers (5)
     - steady at slow_cold
     - F11
   * - 12
     - An NMOS body at gnd with its source at vpd is forward biased by Vin; microamps per square micron at
       70 C and 0.50 V.
     - blocks efficiency and device_stress at fast_hot
     - every vpd-side or moving-body NMOS in an isolated p-well
     - stress at every corner; steady at fast_hot
     - F12
   * - 13
     - pfet_01v8_lvt leaks 156 nA/um at ff 70 C, so any PMOS between vout and the pump breaks the 5 nA row.
     - blocks leakage
     - no PMOS on a vout path
     - leakage
     - F13

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 14 14

   * - #
     - failing case
     - severity
     - fix
     - covering run
     - result
   * - R1
     - Stopping the clock lets the AC-coupled lifted phases decay; PMOS leakage then pulls the low node of a
       plain LC2 latch up to vout, both keys become equal and the switch chain can discharge Vout.
     - breaks the defined held phase
     - LC2 and LC1 are static latches with weak cross-coupled NMOS keepers
     - own rows hold_lifted, hold_keys, hold_open and hold_droop at fast_hot (clock stopped under full light,
       Vout on 100 pF)
     - R1
   * - R2
     - An all-NMOS bootstrap cell can put at most about 0.46 V on the transfer gate, and a bottom-plate switch
       at gnd forward-biases a well at 2 Vin.
     - blocks every steady row
     - the gate cell was replaced: a capacitor from the key onto the gate and a clamp to the body whose own
       gate is boosted from the complementary key; no PMOS and no bottom-plate switch
     - steady at every corner; stress
     - R2
   * - R3
     - Aux-pump switches gated one stage away still see Vin when off, about 1.7 uA backwards at tt.
     - blocks v2 and vaux
     - each aux switch gate is an inverter between two pump nodes 2 Vin apart, so 2 Vin on and 0 V off
     - own rows aux_vaux and aux_v2 (steady)
     - R3
   * - R4
     - At about 10 kHz, Vin 0.30 V and slow_cold, the pump cannot pass 0.7 V in 1 ms even with ideal switches.
     - blocks start_low_input
     - a clock of at least 40 kHz at Vin 0.30 V, as an own row
     - own row clock_low_input at every corner; cold_start
     - R4
   * - R5
     - The leakage row could pass on its initial conditions.
     - hides a leakage four times the limit
     - the leakage bench reports the larger of two currents: from the state a stopped clock leaves after the
       light goes off, and from a transient started at the dark operating point with no initial conditions
     - leakage at fast_hot
     - R5

Review of revision 3
--------------------

Revision 3 added the native start devices and the drawn core. It was reviewed the same way, against the
specification, the plan and the locked limits, with failures sought at the limits, on errors and at mode
changes. The MIM limits of N5 were read in the kit's Magic procedure and KLayout deck.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 14 14

   * - #
     - failing case
     - severity
     - fix
     - covering run
     - result
   * - N1
     - Native plate drivers alone do not start the aux pump. Every aux node starts within Vin of every other,
       so its LVT switches see 0.30 V of drive, and moving 14.4 pC in a 12.5 us half-cycle at ss 0 C needs
       16,000 um of nfet_01v8_lvt or a pfet_01v8_lvt that leaks 12 to 23 uA at fast_hot.
     - blocks start_low_input at slow_cold, or efficiency at fast_hot
     - native start switches beside the aux pump's LVT switches, gated from the pump's own nodes (2 Vin on,
       below the source off once pumping)
     - start_path block at slow_cold, Vin 0.30 V; cold_start at every corner; steady at fast_hot
     - N1
   * - N2
     - At Vin 0.30 V and ss 0 C, v2 is at most 0.59 V against a pull-up threshold of 0.58 to 0.64 V, so a
       pull-up gated from v2 leaves its plate 50 to 100 mV short of gnd and the aux pump settles at a middle v2.
     - blocks start_low_input at slow_cold
     - bottom-plate pull-up gates bootstrapped with a clamp to their plate; the native start set hands over
       as the plates reach gnd
     - start_path block at slow_cold, Vin 0.30 V (aux plate); cold_start at slow_cold
     - N2
   * - N3
     - A native is not turned off by a static gate, because vpd is the lowest node and its on/off ratio at
       equal drive is only 34 to 40. Start drivers sized for 2.9 uA leak 145 to 170 nA when off.
     - costs efficiency at fast_hot
     - every native gate is coupled from a drive-domain phase with a clamp to gnd, so it sits about 2 Vin
       below vpd when off once v2 is up
     - steady and overhead; native off levels at ff 70 C, Vin 0.50 V in the start-path table
     - N3
   * - N4
     - Native cold-start switches in the main pump leak in the dark with their gates on their bodies: about
       6.3 nA for two branches of 1 um at L = 8 um, against 5 nA.
     - blocks leakage
     - no native on any path from vout; the main cold-start switches stay bootstrapped nfet_01v8_lvt keyed
       from vaux
     - leakage at fast_hot
     - N4
   * - N5
     - A 43 um MIM unit is redrawn at 30 um by the kit's Magic procedure without an error, so a flying
       capacitor comes out at 73 pF instead of 149 pF and LVS fails; the KLayout deck refuses plates over
       40 um.
     - blocks pump_core's LVS and every extracted row
     - 30 um units in schematic and layout (83 per flying capacitor, 28 for storage); start-up benches stop
       once vout passes their threshold, to keep CI near 30 minutes
     - ``signoff run signoff/core.toml`` (LVS, core_vout_loaded); CI time
     - N5

Review of the converter that meets the specification
----------------------------------------------------

The converter of revision 3, once it met every row of the specification, was read as a design review reads
it: the netlists, the CI run's waveforms window by window, and runs outside CI on the landed circuit. Four
faults came out of it (K1 to K4), and the review of revision 4 added V5 to the output margin. Revision 4
carries the fixes below; its regulated mode and drawn drive side are later work.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 14 14

   * - #
     - failing case
     - severity
     - fix
     - covering run
     - result
   * - K1
     - 66 nfet_05v0_nvt instances sit at sizes the kit has no model for (W = 0.42 um at L = 2, 4 and 8 um,
       and W = 3, 7 and 8 um at L = 2 um). The kit's binned library stops on each with "could not find a
       valid modelname", and the continuous models that signoff loads only extrapolate there.
     - every start row, and an integrator's first simulation
     - every native at a binned size, a wider one as m copies of a binned size
     - ``tests/test_kit_library.py`` loads pdboost in the kit's binned library at tt; start rows and the
       start-path table rerun
     - K1
   * - K2
     - Vout at 2 uA is 1.0046 V at tt on the extracted core (4.6 mV of margin), with the ring at 156 kHz
       where the specification asks for near 200 kHz.
     - vout_loaded and power_up at tt, on any change of wiring
     - clock of 180 to 220 kHz at tt, margin taken from the extracted shortfalls (V5)
     - own rows vout_margin and power_up_margin (1.03 V) at every corner, clock_typical at tt; the ss 0 C,
       res high, cap low crossing
     - K2
   * - K3
     - The core row's bench opens each transfer switch for 0.41 of the period where the converter's q
       phases give 0.16 to 0.17, and its p phases span 0.49 against 0.38 to 0.39, so core_vout_loaded reads
       54 to 68 mV above the core in use.
     - core_vout_loaded is no check of the drawn core in use
     - the core bench takes the converter's clock, phase timing and levels at each corner
     - ``signoff run signoff/core.toml`` (core_vout_loaded)
     - K3
   * - K4
     - From its zero-current state (vpd at its level, the error node at vpd) the bias loop does not start
       within 2 ms at slow_cold, and no bench reaches that state.
     - bias_startup and every start row, on a slow or glitched input
     - a start-up path that leaves the zero-current state at every corner
     - own row bias_zero_current, from that state by initial conditions, at every corner
     - K4
   * - V5
     - The plan's output formula reads 16 to 55 mV above the extracted runs, because it leaves out the
       drop across the 1 kOhm source and the current that LC2 and the gate cells draw from vout. At
       200 kHz slow_cold keeps only about 28 mV.
     - vout_loaded at a crossing; the margin claim
     - the margin is budgeted from the extracted runs (design notes, What the drawn core costs)
     - steady at every corner and at the crossing; overhead at tt
     - V5

Start drivers and the held state
--------------------------------

Runs of the converter with en held low, and at Vin 0.30 V beyond the locked corners, gave three more cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 14 14

   * - #
     - failing case
     - severity
     - fix
     - covering run
     - result
   * - S1
     - With en low, g2 returns to gnd and pb's start pull-down conducts against its pull-up (5.85 uA at
       fast_hot).
     - the held phase
     - enb clamps g2 to vpd and lifts wb
     - stopped, every corner
     - S1
   * - S2
     - At ss 0 C, Vin 0.30 V, with mismatch, dp swings 0.2 V before v2 exists, the start drivers overlap, and
       slow p1b and p2b overlap dp1 and dp2.
     - start_low_input
     - dp_mid assists, pull-down gate resets pull-up, two-pair complements
     - start.toml, mismatch row
     - S2
   * - S3
     - Low MIM capacitance shrinks the cold-start gate couplings; at Vin 0.30 V, ss 0 C, vout stalls at
       0.54 V.
     - start_low_input at a crossing
     - Cg 76 fF, Cy 17 fF
     - start.toml, crossing row
     - S3

Results
-------

The results below come from the CI run of ``signoff run signoff/boost.toml`` of 2026-12-24 on the present
circuit (KLU solver, the run that took 28 minutes 56 s) at the locked corners, except where a block bench is named. The converter rows simulate the extracted pump_core
(``signoff/boost.toml`` lists its layout) with the schematic of every other block; *block* figures name
their bench in ``benches/blocks/``; *core* means ``signoff run signoff/core.toml``.

F1
   Met: Vout at 2 uA is 1.049 V at tt, 1.056 V at slow_cold and 1.063 V at fast_hot (steady), and 1.052,
   1.056 and 1.063 V at power-up.
F2
   Met at the locked corners: the smallest dead-time margin is 673 ns at tt, 726 ns at slow_cold and 412 ns
   at fast_hot (steady). The decode margin is +2.2 % of the period or more at the three ss crossings and
   +2.0 and +1.4 % at the two ff crossings (block clock_chain), where four PMOS pairs in tap3's complement
   had given -0.57 and -0.27 %; tap3's complement now has three PMOS above two.
F3
   Met: LC1 runs from vaux, and the dark leakage is 0.25 nA at fast_hot (leakage).
F4
   The lifted phases reach 0.85 to 0.9 of 3 Vin at every crossing (block lift_shift). The cold start at
   Vin 0.30 V is met at every corner (N1).
F5
   Met at every corner: steady runs at slow_cold (vout 1.056 V, efficiency 67.6 %). Overhead at tt is 0.711 uW.
F6
   The aux pump starts at Vin 0.30 V at every corner, and so does the converter (N1).
F7
   Met: 0.25 nA at fast_hot (leakage).
F8
   Met: 159 us at tt, 182 us at slow_cold and 188 us at fast_hot (full_light).
F9
   The clock is 198 kHz at tt, 175 kHz at slow_cold and 274 kHz at fast_hot at Vin 0.40 V in the converter
   (steady), and 249, 82 and 315 kHz at Vin 0.30 V (clock).
F10
   Met: 0.711 uW at tt (overhead).
F11
   Met at slow_cold: efficiency 67.6 % (steady).
F12
   Met: 1.73 V at tt, 1.77 V at slow_cold and 1.65 V at fast_hot, Vin 0.50 V (stress). The well junctions
   are still not simulated (signoff/pending, well_junctions), so forward bias of a well is not covered.
F13
   Met: 0.25 nA at fast_hot (leakage).
R1
   Met at fast_hot: after 2 ms with the clock stopped under full light the lifted phases are at 0.14 V, the
   LC2 keys are all in phase 1, the open switches have no gate drive, and Vout fell 2.8 mV (hold).
R2
   Met: efficiency is 64.4 % at tt, 67.6 % at slow_cold and 50.4 % at fast_hot (steady). The largest stress
   is 1.77 V (stress).
R3
   Partly met: vaux is 1.073, 1.090 and 1.014 V at tt, slow_cold and fast_hot (own row aux_vaux, met); v2 is
   0.712 V at tt and 0.725 V at slow_cold but 0.664 V at fast_hot (own row aux_v2), which stays listed as open.
R4
   Met: 249 kHz at tt, 82 kHz at slow_cold and 315 kHz at fast_hot, Vin 0.30 V (own row clock_low_input).
R5
   Met: the row takes the larger of the stopped-clock state and the dark operating point at fast_hot,
   0.25 nA (leakage).
N1
   The aux pump starts from every node at 0 V at Vin 0.30 V: v2 0.553 V and vaux 0.836 V at slow_cold
   (block start_path, 40 kHz phases, circuit of 2026-12-23) and v2 0.47 V at fast_hot at its own clock. On
   the present circuit the converter passes 0.7 V at 237 us at tt, 704 us at slow_cold and 175 us at
   fast_hot (cold_start, signoff sim of 2026-12-25), and all 10 mismatch samples at tt pass, the slowest at 405 us;
   at slow_cold two of five pass (S2). That needed LVT devices in two places where the start path
   still had nfet_01v8 or pfet_01v8 with too little drive: LC1's latch and the cold-start gate cells' clamp
   (design notes, Design failures). Efficiency at fast_hot is 50.4 %.
N2
   Built in both pumps. In the main pump every plate now comes within 2 mV of gnd at v2 = 0.55 V, ss 0 C,
   Vin 0.30 V (block core bench on the extracted layout). The aux pump's pull-ups are bootstrapped by
   ``aux_pullup_gate``.
N3
   Kept for the start pull-downs (gates coupled from dp1 and dp2, clamped to gnd). Not kept for the native
   start pull-ups, whose gate returns to the plate, so they leak at Vgs = 0 (6.2 nW each at tt, circuit of
   2026-12-23). Overhead at tt is 0.711 uW, within 0.8 uW.
N4
   Met: no native is on a path from vout; the main cold-start switches are bootstrapped nfet_01v8_lvt keyed
   from vaux, and the dark leakage is 0.25 nA at fast_hot.
N5
   Met: 30 um units in schematic and layout (83 per flying capacitor, 28 for storage). The core passes DRC
   (KLayout and Magic), LVS and core_vout_loaded at every corner (core). The start-up benches stop once vout
   passes their threshold. With the 198 kHz clock every converter run at 0.40 and 0.50 V is over the
   5-minute aim of one core. With light_loaded in a configuration of its own, shorter settled runs and the
   ring's units as m copies, the clean-clone ``.ci/run`` of 2026-12-24 took 28 minutes 56 s, within the
   30 minutes, against 42 minutes 38 s before (design notes, Run time).
K1
   Met: every native is at a binned size (w=1 at l=2, 4, 8 or 25, w=0.42 at l=1, a longer w=0.42 one as a
   series chain of l=1 devices, a wider one as m copies). ``tests/test_kit_library.py`` loads pdboost in the
   kit's binned library at tt and runs a short transient with no model error. The start-path table was
   rerun at ss 0 C and Vin 0.30 V (block start_devices), and every device there has at least twice the
   current its load needs. The start rows stay met (N1).
K2
   Met at the locked corners: the converter's clock is 198 kHz at tt (own row clock_typical), and Vout at
   2 uA is 1.049, 1.056 and 1.063 V and at power-up 1.052, 1.056 and 1.063 V (own rows vout_margin and
   power_up_margin, 1.03 V). Overhead at tt is 0.711 uW. Not met at the ss 0 C, res high, cap low crossing:
   0.989 V at 178 kHz (``make crossings``), listed in ``signoff/pending`` with the attempts. The drawn core's
   cost is split term by term in the design notes (What the drawn core costs), which find the extracted
   efficiency the right one.
K3
   Met: ``benches/core.spice`` drives the core at the converter's frequency, phase shares and levels at each
   corner, read from the model bench of the CI run. core_vout_loaded is 1.0484, 1.0531 and 1.0673 V at tt,
   slow_cold and fast_hot (``signoff sim signoff/core.toml core`` with those figures), within 5 mV of the
   converter's own steady run (1.0493, 1.0558 and 1.0627 V).
K4
   Met: from the zero-current state the reference settles in 74.1 us at tt, 62.6 us at slow_cold and 27.0 us
   at fast_hot at Vin 0.30 V (own row bias_zero_current, bench bias_zero), and from every node at 0 V in 71.0,
   17.9 and 27.9 us (bias_startup). The start-up moves the unit current by at most 0.11 %.
V5
   The margin is budgeted from the extracted runs (design notes, Output margin): the clock was chosen over
   wider switches and Cfly, for 0.16 uW more overhead at tt and no area.
S1
   Met: with en at vpd the plate drivers that phase 1 holds off have at most 9.5 mV of drive, and the
   stopped converter draws 0.12, 0.02 and 1.50 uA from the input at tt, slow_cold and fast_hot (stopped,
   signoff sim of 2026-12-25).
S2
   Not met: two of five samples pass (start.toml); the samples' figures and the attempts are in
   ``signoff/pending``.
S3
   Met: the start at Vin 0.30 V at ss 0 C with low MIM capacitance passes 0.7 V at 939 us with res low and
   935 us with res high (start.toml in the clean-clone ``.ci/run`` of 2026-12-26, extracted core).
