# pdboost

pdboost is a cold-starting 3x switched-capacitor boost converter in SKY130, built at transistor level. It takes
the 0.30 to 0.50 V of an on-chip deep-n-well photodiode and makes a supply of at least 1.0 V for a subdermal
implant. The photodiode's anode is the substrate, so the input pin `vpd` sits at -Vin. The main pump inverts
the input in its first stage and adds Vin in each of two boosting stages, so Vout is ideally 3 Vin above ground.
Its main figure is end-to-end efficiency at microwatt load, with its own clock and gate drive counted.

Every switch on the output path is an nfet_01v8 in an isolated p-well whose gate is boosted about 0.8 Vout above
its own body by a keyed capacitor, with a clamp that holds the gate on the body through both plate edges. The
clock runs from a resistor-defined bias, and no device sees more than 1.95 V at Vin 0.50 V. The cold start runs
on the kit's native nfet_05v0_nvt wherever a gate has only Vin of drive before the aux pump's v2 exists: in the
ring, the phase decode, the drive shifter and the aux pump. No native sits on a path from vout.

With pin reg tied to vout, the regulator (cells/regulator.spice) holds the ring in the dead time while vout
is above its threshold, so at a light load the converter skips whole cycles and stops paying for them. It is
supplied from reg and biased from bias_current, so with reg at gnd or in the dark it draws nothing, and it
releases the ring for a refresh burst whenever v2 falls below about 1.7 Vin.

```
 vpd ─┬─> bias_current ─> ring_oscillator ─> nonoverlap ──p, q──> drive_shifter (vpd..v2)
      │                   (en, hold)             │ p                 │ dp          │ dq
      │                        ^ hold from regulator (on reg, senses vout)
      │                                          v                   │             v
      ├────────────────────────────────────> aux_pump <──────dp──────┤        clock_lift
      │                                       │ v2, vaux             │             │ lq
      │                                       v                      │             v
      │                                  v2 to drive_shifter         │     level_shifter (LC1, vaux) ─c─┐
      │                                                              v                                  v
      └──────────────────────────────────────────────────────> pump_core ───────────────────────────> vout
                                                  plate drivers (dp, dq), boosted switches, cold-start
                                                  switches, LC2 on vdrv (joined to vout), 50 pF storage
```

| pin | direction | level | function |
|---|---|---|---|
| vpd | power in | -0.30 to -0.50 V | photodiode cathode, the input |
| gnd | ground | 0 V | substrate and photodiode anode |
| vout | power out | at least 1.0 V at 2 uA, Vin 0.40 V | boosted supply |
| en | input | gnd runs, vpd stops | enable; tie to gnd for always-on |
| reg | input | gnd or vout | mode: gnd runs the converter free, vout regulates vout by skipping cycles |

## Results

The free-running figures below come from the CI runs of 2026-12-24 before the regulated mode (commit f392893); the
circuit has since gained the hold gate in ring stage 1, the regulator, unpowered with reg at gnd, and in the
start drivers the held phase with en at vpd, the start assists and larger cold-start couplings (commit 59b4e47). A
clean-clone `signoff run signoff/boost.toml` on the circuit with the regulator (commit 97683ce) met the same
rows, with Vout at 2 uA 1.051 to 1.063 V, efficiency 50.3 to 67.5 %, the clock at tt 201 kHz and the start at
Vin 0.30 V in up to 880 us (slow_cold); only aux_v2 failed there. The start at Vin 0.30 V in the table is
that of the present circuit, from `signoff sim signoff/boost.toml cold_start --at vdd=0.30` of 2026-12-25
at each corner, and its slow_cold mismatch row from `signoff sim signoff/start.toml` of 2026-12-25. The other figures are from `signoff run signoff/boost.toml`,
`signoff run signoff/light.toml` (the lowest ten-cycle Vout under full light) and
`signoff run signoff/core.toml`, which doc/datasheet.rst names too. The converter rows simulate the extracted
pump_core (Magic, wiring capacitance) with the schematics of the other blocks (transistors with junction
areas). The clock and bias rows simulate the schematics of those blocks alone, and the core row the
extracted core alone. The model row compares the behavioural model, whose parameters come from block runs
at the same corner, with the converter's steady run, both in the model bench. `signoff run signoff/core.toml`
passed DRC, LVS and the planted layout fault, and the faults check of `signoff/boost.toml` caught both planted
circuit faults. A dash means that the row is not judged at that corner.

| row | limit | tt | slow_cold | fast_hot | met |
|---|---|---|---|---|---|
| full light to Vout 0.9 V, 50 pF and 1 MOhm | at most 300 us | 159 us | 182 us | 188 us | yes |
| Vin 0.30 V to Vout 0.7 V, 50 pF and 10 MOhm | at most 1000 us | 237 us | 704 us | 175 us | yes |
| the same over 10 mismatch samples, tt | at most 1000 us | 405 us (10 of 10) | - | - | yes |
| the same over 5 mismatch samples, slow_cold (start.toml) | at most 1000 us | - | 2 of 5 pass (640 and 662 us) | - | no |
| bias settling at Vin 0.30 V | at most 100 us | 71.0 us | 17.9 us | 27.9 us | yes |
| Vout at power-up into 500 kOhm, Vin 0.40 V | at least 1.0 V | 1.052 V | 1.056 V | 1.063 V | yes |
| Vout at 2 uA, Vin 0.40 V | at least 1.0 V | 1.049 V | 1.056 V | 1.063 V | yes |
| efficiency at 2 uA, Vin 0.40 V | at least 40 % | 64.4 % | 67.6 % | 50.4 % | yes |
| clock, aux pump and level shifters, tt | at most 0.8 uW | 0.711 uW | - | - | yes |
| dark leakage from 1.0 V, en low | at most 5 nA | - | - | 0.25 nA | yes |
| largest voltage on a device, Vin 0.50 V | at most 1.95 V | 1.73 V | 1.77 V | 1.65 V | yes |
| model against transistors at 2 uA, Vin 0.40 V (model bench) | at most 30 mV | 3.4 mV | 10.5 mV | 4.3 mV | yes |
| pump_core alone at 2 uA, Vin 0.40 V, converter's timing (core) | at least 1.0 V | 1.048 V | 1.053 V | 1.067 V | yes |
| clock at Vin 0.30 V (own row) | at least 40 kHz | 249 kHz | 82.3 kHz | 315 kHz | yes |
| clock at Vin 0.40 V, 2 uA (own row at tt) | 180 to 220 kHz | 198 kHz | 175 kHz | 274 kHz | yes |
| Vout at 2 uA and at power-up, margin (own rows) | at least 1.03 V | 1.049, 1.052 V | 1.056, 1.056 V | 1.063, 1.063 V | yes |
| bias settling from its zero-current state, Vin 0.30 V (own row) | at most 100 us | 74.1 us | 62.6 us | 27.0 us | yes |
| vaux at 2 uA (own row) | at least 1.0 V | 1.073 V | 1.090 V | 1.014 V | yes |
| v2 at 2 uA (own row) | at least 0.7 V | 0.712 V | 0.725 V | 0.664 V | no |
| dead-time margin at 2 uA (own row) | at least 10 ns | 673 ns | 726 ns | 412 ns | yes |
| lowest ten-cycle Vout, full light and 2 uA (own row, light.toml) | at least 1.0 V | 0.980 V | 1.011 V | 0.657 V | no |
| clock stopped under light: keys held, open switches, Vout fall in 2 ms (own rows) | 0 errors, 0.2 V, 100 mV | - | - | 0, 0.0 V, 2.8 mV | yes |
| stretch: efficiency at 2 uA, tt | at least 60 % | 64.4 % | - | - | yes |
| stretch: Vin 0.25 V to Vout 0.6 V, tt | at most 1000 us | 0.259 V in 1 ms | - | - | no |
| Vout at 2 uA, ss 0 C, res high, cap low crossing (`make crossings`) | at least 1.0 V | - | 0.989 V (crossing) | - | no |

Regulated mode, reg tied to vout (`signoff run signoff/regulated.toml` of 2026-12-25, extracted pump_core,
schematics of the other blocks; all own rows, since the specification describes the free-running converter):

| row | limit | tt | slow_cold | fast_hot | met |
|---|---|---|---|---|---|
| band over 0.25, 2 and 0.05 uA at Vin 0.40 V, lowest vout | at least 1.02 V | 0.827 V | 0.608 V | 0.939 V | no |
| band, highest vout | at most 1.20 V | 1.171 V | 1.172 V | 1.169 V | yes |
| regulator current at 0.25 uA, tt | at most 20 nA | 16.9 nA | - | - | yes |
| efficiency at 0.25 uA, tt | at least 50 % | 36.7 % | - | - | no |
| lowest vout after the step from 0.05 to 2 uA, fast_hot | at least 1.0 V | - | - | 0.944 V | no |
| Vin 0.30 V to Vout 0.7 V | at most 1000 us | 295 us | 880 us | 178 us | yes |
| dark leakage from 1.0 V, en low, fast_hot | at most 5 nA | - | - | 0.30 nA | yes |
| largest voltage on a device, Vin 0.50 V, reg tied at 300 us | at most 1.95 V | 1.73 V | 1.77 V | 1.65 V | yes |
| full light and 0.25 uA, lowest vout | at least 1.02 V | 1.335 V | 1.486 V | 1.100 V | yes |
| full light and 0.25 uA, highest vout | at most 1.20 V | 1.405 V | 1.569 V | 1.123 V | no |

At 0.25 uA itself vout stays between 1.11 and 1.15 V at tt and fast_hot. At slow_cold the bench's 0.25 uA
window (300 to 450 us) is shorter than one regulation cycle, and held longer at 0.25 uA vout falls below
1.02 V between bursts there, because hold is released well under the lower threshold. The lowest figures
of the band fall at the step from 0.25 to 2 uA, because the regulator's threshold branches answer in about
25 us while 2 uA pulls vout down 20 mV/us. doc/design_notes.rst (Regulated mode) gives the analysis and the attempts.

The rows that are not met are listed in `signoff/pending` with their best figure and the attempts made, and
doc/design_notes.rst explains each miss; so is the stretch start at Vin 0.25 V, which signoff reports as not
measured because vout never passes 0.6 V. The crossing row is not a row of `signoff/boost.toml`: it is the
steady deck run by `make crossings` at the crossing with the slowest clock. Every simulation uses ngspice's
KLU solver, and the start-up benches stop once vout passes their threshold.

`make test` runs the configurations in three chains at once, each on its share of the processors
(design notes, Run time): boost.toml on four of eight, regulated.toml on three, and light.toml then
core.toml on three. The runs are long: with eight runs at once light_loaded and the regulated bench, which
simulate 1.5 and 1.7 ms of the whole converter, take 21 to 29 minutes each, and the model bench, steady,
power_up and stress 7 to 22 minutes. The clean-clone `.ci/run` of 2026-12-24 (commit 97683ce), with every
configuration on every processor, ended red after 89 minutes; the regulated configuration's faults check
failed there. A clean-clone `signoff run signoff/boost.toml` of the same day on that commit, alone on the
eight processors, ended SIGNOFF OPEN after 44 minutes with aux_v2 the only failing row, and
`signoff run signoff/regulated.toml` of 2026-12-25 on the present commit ended as the regulated table
above says. The whole `.ci/run` with the present chains has not been run on this machine, and CI stays
well over the 30 minutes it aims at (`signoff/pending`, ci_time).

## Use

On a fresh machine with ngspice, the kit under `$PDK_ROOT` and `signoff` installed:

    make sim     # the converter at the typical corner: Vout, efficiency and clock at 2 uA
    make layout  # the drawn core, build/layout/pump_core.gds, from layout/pump_core.tcl
    make test    # what CI runs: unit tests, the layout, then signoff on every configuration
    make model   # the behavioural model's parameters at each corner, from block runs (outside CI)
    make datasheet  # the datasheet's curves and tables: model and transistor runs at tt (outside CI)

`signoff` is the sign-off command that this project needs, and it is not part of the repository. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list. The measurement code needs Python 3 with numpy and pytest (`requirements.txt`), and the layout
needs Magic and KLayout with the kit's set-up under `$PDK_ROOT`. `make crossings` runs the blocks' shortest
benches at the crossings of the specification's ranges, outside CI. `make datasheet` also needs matplotlib.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one subcircuit a file, and the top cell pdboost.spice |
| benches/ | ngspice decks of the signoff rows, the photodiode model, and block benches in benches/blocks/ |
| measure/ | Python measurements that the benches call, tested in tests/ |
| tests/ | unit tests, the test that loads pdboost in the kit's binned library (`sky130.lib.spice`) at tt, and the planted faults in tests/cases/ |
| model/ | the behavioural model, and the script of the datasheet's curves and tables |
| layout/ | the Magic script of the drawn core, and the script of its plot |
| signoff/ | boost.toml (the converter), core.toml (the drawn core), light.toml (full light and 2 uA), regulated.toml (regulated mode), start.toml (the start at Vin 0.30 V with mismatch and low MIM capacitance), the copied limits and the pending list |
| doc/ | datasheet, design notes and the design review |
