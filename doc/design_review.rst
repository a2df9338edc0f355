pdboost design review
=====================

The architecture (pdboost architecture) was reviewed twice against the specification alone, by working
concrete cases through it. Each finding below came with a worked failing case. The first review's findings
(1 to 13) were fixed in revision 2 of the architecture before design work started. The second review's cases
(R1 to R5) were found by reading revision 2, and their fixes went into the first cut of the circuits. Every
case below held for the revision it was raised against.

The result column says what the covering run gave. *Signoff* means ``signoff run signoff/boost.toml`` on the
schematic; *block* means a block bench in ``benches/blocks/`` run with ``signoff sim``. Runs marked *not run*
have not been made yet.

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

Results
-------

The results below come from the schematic. *Signoff* figures are from ``signoff run signoff/boost.toml`` of
2026-12-22; *block* figures name their bench.

F1
   Met at tt and fast_hot (power_up 1.027 and 1.019 V, steady 1.020 and 1.009 V, *signoff*). Not met at
   slow_cold, where the aux pump does not start (see F6). The switch table at ss 0 C is in the design notes
   (*block*, pump_core_steady at slow_cold, Vin 0.30 V): there the main switches stay off because LC2 has
   only 0.68 V, and the cold-start switches carry the pump.
F2
   Met where the converter runs: the smallest dead-time margin is 1231 ns at tt and 918 ns at fast_hot
   (*signoff*, own row dead_time), and 460 ns at fast_hot, Vin 0.50 V (``make review``, steady at fast_hot,
   first bias). *Block* (pump_core_steady with ideal phases) gives 322 ns at slow_cold, Vin 0.30 V, where only
   the cold-start switches switch. The whole converter does not start at slow_cold, Vin 0.30 V, so that case
   is open with F6.
F3
   Met: LC1 runs from vaux, and the dark leakage is 0.26 nA at fast_hot (*signoff*).
F4
   The lifted phases reach 0.85 to 0.9 of 3 Vin (*block*, lift_shift). cold_start at slow_cold fails for
   the reason of F6.
F5
   Open at slow_cold: steady does not start there (F6). Overhead at tt is 0.916 uW (see F10).
F6
   Open. The aux pump does not start at slow_cold at Vin 0.30 V or 0.40 V (*block*, aux_loop: vaux 0 V),
   nor at Vin 0.30 V at any corner in the whole converter (*signoff*, cold_start). Its switches get 2 Vin on
   and 0 V off (R3), but its input-domain plate pull-downs get only Vin, and its t1-to-t2 switch takes its
   gate from t3, which never charges. Three start circuits were tried (design notes).
F7
   Met: 0.26 nA at fast_hot (*signoff*, leakage).
F8
   159 us at tt and 221 us at fast_hot; 0.832 V after 350 us at slow_cold (*signoff*, full_light). Open at
   slow_cold, with F6.
F9
   The clock is 191 kHz at tt, 85 kHz at slow_cold and 229 kHz at fast_hot at Vin 0.40 V (*signoff*,
   steady). With the first bias it was 586 kHz at fast_hot, because bias PMOS leakage set the current there;
   longer bias units fixed that.
F10
   Not met: 0.916 uW against 0.8 uW at tt (*signoff*, overhead).
F11
   Open at slow_cold, with F6.
F12
   Met: 1.78 V at tt, 1.77 V at slow_cold and 1.74 V at fast_hot, Vin 0.50 V (*signoff*, stress). The
   worst pair is always a clamp gate in a gate cell against its switch gate or body. The well junctions
   themselves are not simulated (see the design notes), so forward bias of a well is not yet covered.
F13
   Met: 0.26 nA at fast_hot (*signoff*, leakage).
R1
   Met at fast_hot (*signoff*): after 2 ms with the clock stopped under full light the lifted phases are at
   0.19 V, the LC2 keys are all in phase 1, the open switches have no gate drive, and Vout fell 20 mV on
   100 pF (1 nA).
R2
   Met at tt and fast_hot: the gates reach about 0.97 V above their bodies at tt, and efficiency is 61.2 %
   at tt and 48.4 % at fast_hot (*signoff*, steady). The largest stress in the cell is 1.78 V (*signoff*,
   stress).
R3
   Partly met: vaux is 1.034 V at tt but 0.855 V at fast_hot; v2 is 0.660 V at tt and 0.575 V at fast_hot
   against 0.7 V (*signoff*, own rows aux_vaux and aux_v2). Both are listed as open.
R4
   Not met at slow_cold: 11.5 kHz at Vin 0.30 V (*signoff*, own row clock_low_input); 120 kHz at tt and
   293 kHz at fast_hot. Listed as open.
R5
   Met: the stopped-clock state gives 0.21 nA and the dark operating point 0.26 nA at fast_hot, and the row
   takes the larger (*signoff*, leakage).
