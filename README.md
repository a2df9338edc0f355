# pdboost

pdboost is a cold-starting 3x switched-capacitor boost converter in SKY130, built at transistor level. It takes
the 0.30 to 0.50 V of an on-chip deep-n-well photodiode and makes a supply of at least 1.0 V for a subdermal
implant. The photodiode's anode is the substrate, so the input pin `vpd` sits at -Vin. The main pump inverts
the input in its first stage and adds Vin in each of two boosting stages, so Vout is ideally 3 Vin above ground.
Its main figure is end-to-end efficiency at microwatt load, with its own clock and gate drive counted.

Every switch on the output path is an nfet_01v8 in an isolated p-well whose gate is boosted about 0.8 Vout above
its own body by a keyed capacitor, with a clamp that holds the gate on the body through both plate edges. The
clock runs from a resistor-defined bias, and no device sees more than 1.95 V at Vin 0.50 V.

```
 vpd ─┬─> bias_current ─> ring_oscillator ─> nonoverlap ──p, q──> drive_shifter (vpd..v2)
      │                        (en)              │ p                 │ dp          │ dq
      │                                          v                   │             v
      ├────────────────────────────────────> aux_pump <──────dp──────┤        clock_lift
      │                                       │ v2, vaux             │             │ lq
      │                                       v                      │             v
      │                                  v2 to drive_shifter         │     level_shifter (LC1, vaux) ─c─┐
      │                                                              v                                  v
      └──────────────────────────────────────────────────────> pump_core ───────────────────────────> vout
                                                  plate drivers, boosted switches, cold-start switches,
                                                  LC2 on vdrv (joined to vout), 50 pF storage
```

| pin | direction | level | function |
|---|---|---|---|
| vpd | power in | -0.30 to -0.50 V | photodiode cathode, the input |
| gnd | ground | 0 V | substrate and photodiode anode |
| vout | power out | at least 1.0 V at 2 uA, Vin 0.40 V | boosted supply |
| en | input | gnd runs, vpd stops | enable; tie to gnd for always-on |

## Results

Every figure below comes from the schematic (transistors with junction areas and estimated wire loads), in the
run of `signoff run signoff/boost.toml` of 2026-12-22 at the locked corners. The core is not drawn yet, so no
figure is extracted. A dash means that the row is not judged at that corner; "no start" means that Vout never
left 0 V.

| row | limit | tt | slow_cold | fast_hot | met |
|---|---|---|---|---|---|
| full light to Vout 0.9 V, 50 pF and 1 MOhm | at most 300 us | 159 us | 0.832 V at 350 us | 221 us | no |
| Vin 0.30 V to Vout 0.7 V, 50 pF and 10 MOhm | at most 1000 us | no start | no start | no start | no |
| bias settling at Vin 0.30 V | at most 100 us | 14.9 us | 13.4 us | 5.7 us | yes |
| Vout at power-up into 500 kOhm, Vin 0.40 V | at least 1.0 V | 1.027 V | no start | 1.019 V | tt only |
| Vout at 2 uA, Vin 0.40 V | at least 1.0 V | 1.020 V | no start | 1.009 V | no |
| efficiency at 2 uA, Vin 0.40 V | at least 40 % | 61.2 % | no start | 48.4 % | no |
| clock, aux pump and level shifters, tt | at most 0.8 uW | 0.916 uW | - | - | no |
| dark leakage from 1.0 V, en low | at most 5 nA | - | - | 0.26 nA | yes |
| largest voltage on a device, Vin 0.50 V | at most 1.95 V | 1.78 V | 1.77 V | 1.74 V | yes |
| model against transistors | at most 30 mV | not built | | | no |
| clock at Vin 0.30 V (own row) | at least 40 kHz | 120 kHz | 11.5 kHz | 293 kHz | no |
| clock at Vin 0.40 V (printed) | | 191 kHz | 85 kHz | 229 kHz | |
| vaux and v2 at 2 uA (own rows) | at least 1.0 and 0.7 V | 1.034 and 0.660 V | no start | 0.855 and 0.575 V | no |
| dead-time margin at 2 uA (own row) | at least 10 ns | 1231 ns | no start | 918 ns | no |
| clock stopped under light: keys held, open switches, Vout fall in 2 ms (own rows) | 0 errors, 0.2 V, 100 mV | - | - | 0, 0.0 V, 20 mV | yes |
| stretch: efficiency at 2 uA, tt | at least 60 % | 61.2 % | - | - | yes |

The rows that are not met are listed in `signoff/pending` with their best figure, and doc/design_notes.rst
explains each miss.

## Use

On a fresh machine with ngspice, the kit under `$PDK_ROOT` and `signoff` installed:

    make sim     # the converter at the typical corner: Vout, efficiency and clock at 2 uA
    make test    # what CI runs: unit tests of the measurements, then signoff on every configuration

`signoff` is the sign-off command that this project needs, and it is not part of the repository. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list. The measurement code needs Python 3 with numpy and pytest (`requirements.txt`).

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one subcircuit a file, and the top cell pdboost.spice |
| benches/ | ngspice decks of the signoff rows, the photodiode model, and block benches in benches/blocks/ |
| measure/ | Python measurements that the benches call, tested in tests/ |
| signoff/ | boost.toml, the copied limits and the pending list |
| doc/ | design notes and the design review |
