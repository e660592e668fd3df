# apd_lna

apd_lna is a 2.1 GHz fully differential low-noise amplifier for the receive path of a SKY130 radio. Its IIP3 is raised by active post-distortion: an nfet_01v8_lvt auxiliary pair, driven from the cascode nodes of the main pair, adds a third-order drain current of opposite sign to the main pair's own. Because both pairs are differential, the even-order terms stay in the common mode and a bond wire in the ground return does not spoil the cancellation. The design runs from 1.62 to 1.98 V over -40 to 85 C with a 100 ohm differential source and load.

```
          lumped match              lna_core                              lumped output section
 inp --Cb--Lg--+-- M1P gate  M3P cascode (gate on the filtered vdd)   dp --+-- Ld -- vdd
               |             cp = M1P drain = M2P gate                     |-- Lo -- outp
              Rg  vg         M2P drain on dp                              Cd          100 ohm
               |             M1P source --Ls--+-- tail --Rt--Ct-- vss                 load
 inn --Cb--Lg--+-- M1N gate  (N side alike)   main tail mirror  <-- imain <-- bias_cgm
                                              aux tail mirror   <-- iaux  <-- bias_ptat
                                                                   (trim2..0, aux_en)
```

| Block | File | Contents |
|---|---|---|
| lna_core | spice/lna_core.spice | Main pair M1, cascodes M3, auxiliary pair M2, tail mirrors, gate-bias replica, gate resistors |
| bias_cgm | spice/bias_cgm.spice | Constant-gm beta multiplier at the main pair's length, with start-up |
| bias_ptat | spice/bias_ptat.spice | Weak-inversion PTAT cell with start-up and the 3-bit binary DAC |
| lna_top | spice/lna_top.spice | The three blocks, the MIM and poly parts outside the core, and the lumped inductors |
| inductor_q, capacitor_q | spice/lumped.spice | Lumped parts with a stated Q at 2.1 GHz |
| trim table | spice/trim_table.spice | Trim code of each process |

## Results

RESULTS_TABLE

The rows marked "extracted" in the specification are measured on the schematic until the core is drawn. Every unmet row is listed, with its reason, in `signoff/pending`, which CI prints.

## Pins

| Pin | Direction | Function |
|---|---|---|
| inp, inn | input | RF input, 100 ohm differential, DC blocked by the match |
| outp, outn | output | RF output at vdd through the output section, 100 ohm differential load |
| vdd, vss | supply | 1.62 to 1.98 V |
| trim2, trim1, trim0 | input, static | Auxiliary tail code, binary, trim2 the MSB, full-swing levels; code 0 turns the auxiliary tail off |
| aux_en | input, static | High turns the auxiliary tail on; low turns it fully off |

## Running it

On a fresh machine with the tools below, this runs the typical-corner benches and writes the results table (`doc/results_tt.md`):

```
python3 -m pip install -r requirements.txt && make tt
```

This passes the tests of the measurement code:

```
python3 -m pip install -r requirements.txt && make test
```

`make signoff` runs the whole sign-off, and `make sweep` records the two-tone level sweep (`doc/level_sweep.rst` and `doc/level_sweep.png`).

## Tools

The project needs ngspice (45), the sky130A kit under `$PDK_ROOT`, Python 3.11 with the packages in `requirements.txt`, and `signoff`, the project's sign-off command. `signoff run signoff/apd_lna.toml` judges every row of the specification over the corners and mismatch. Its last line decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is not a sign-off.

## Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | The review cases of the plan, their fixes and the runs that cover them |
| doc/design_notes.rst | Design failures met, with cause and fix |
| doc/volterra_analysis.rst | First-cut sizing of the linearizer from the power-series and Volterra analysis |
| doc/level_sweep.rst | Recorded two-tone level sweep at tt |
