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
| lna_core layout | layout/lna_core.py | klayout.db script of the core, checked by signoff/lna_core.toml |
| lna_top | spice/lna_top.spice | The three blocks, the MIM and poly parts outside the core, and the lumped inductors |
| inductor_q, capacitor_q | spice/lumped.spice | Lumped parts with a stated Q at 2.1 GHz |
| trim table | spice/trim_table.spice | Trim code of each process |

## Results

All figures are from the schematic. The tt column comes from `make tt` at commit a234a25 (2026-12-23 07:29 UTC, also written to `doc/results_tt.md`), and the worst-corner column from `signoff run signoff/apd_lna.toml` at commit 07e8bf3 (2026-12-23 07:19 UTC), whose circuit is the same. The corners are tt (1.8 V, 27 C), ss at 1.62 V and ff at 1.98 V, each at -40 and 85 C.

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| Transducer gain Sdd21 at 2.1 GHz | at least 10 dB | 12.39 dB | 11.26 dB (ss_cold) |
| Sdd11, 2.0 to 2.2 GHz | at most -8 dB | -13.39 dB | -8.40 dB (ss_hot) |
| Noise figure at 2.1 GHz | at most 5 dB | 2.32 dB | 3.54 dB (ss_hot) |
| IIP3, two tones of -25 dBm at 2.05 and 2.15 GHz | at least -7 dBm | +2.75 dBm | -4.44 dBm (ss_cold) |
| IIP3 gain over the auxiliary tail off (tt only) | at least 6 dB | 7.79 dB | |
| Common-mode to differential rejection, 30 mismatch samples | at least 25 dB | 48.79 dB (tt only) | |
| Auxiliary tail VDS at ss_cold, 1.62 V | at least 100 mV | | 132.9 mV (ss_cold) |
| Supply power (tt only) | at most 12 mW | 8.44 mW | |
| Rollett K, 0.1 to 10 GHz | above 1 | 11.06 | 5.53 (ff_cold) |
| Gain of a -30 dBm tone from power-up | at least 10 dB | 12.41 dB | 11.24 dB (ss_cold) |
| IM3 slope, -35 to -25 dBm (project row) | 2.5 to 3.5 | 1.70 (missed) | 1.27 (ff_hot, missed) |

The IIP3 gain holds at the test level only: the recorded level sweep (`doc/level_sweep.rst`, `make sweep` at commit 07e8bf3) gives 1.9 dB at -45 dBm a tone and 2.1 dB at -20 dBm, and the IM3 slope row is open for that reason.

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

## Layout

![lna_core layout](doc/layout.png)

The core is drawn by `layout/lna_core.py`, a klayout.db script. `make layout` writes `build/gds/lna_core.gds` (GDS files are not committed), and `make layout-png` redraws `doc/layout.png`. The cell is 81.65 by 85.50 um, 6981 um².

From the bottom up, the rows hold the auxiliary tail mirror (four rows, with the XMAR fingers spread evenly among the XMAT fingers), the auxiliary pair M2P/N, the cascodes M3P/N (P left, N right), the main pair M1P/N and the main tail mirror with XMMR in its centre. M1 and M2 are interdigitated, and each row is the mirror image of itself about the vertical centre line with P and N exchanged, so the P and N nets get the same wiring. Every row ends in dummies tied to vss. A substrate tap rail runs between every two rows and joins the ring around the cell, which is vss. The RF fingers are 5 um wide and contacted at both ends, which gives about 17 ohm of gate resistance a side for M1 (the estimate is in the script). Extraction is C only and leaves it out.

The device table at the top of the script follows `spice/lna_core.spice`. When you change a size, change both and rerun `make layout`. Finger counts must be even, and the reference and output of a mirror must keep one finger width and length.

`signoff run signoff/lna_core.toml` checks the drawn core alone at tt, ss_cold (1.62 V, -40 C) and ff_hot (1.98 V, 85 C): DRC, LVS, C extraction, its own row and the planted layout fault. The row uses `benches/core_mirror.sp`, which feeds ideal references (100 uA into imain, the typical code's 81 uA into iaux) and holds the main tail at 0.3 V of VDS. The figures below are from that run at commit 797ad2f.

| Check or row | Limit | Result |
|---|---|---|
| DRC (KLayout and Magic) | no violation | no violation |
| LVS | match | 10 devices and 13 ports match |
| Auxiliary tail against four times its reference, at 1.62 and 1.98 V | at most 10 % | 9.10 % (ss_cold, 1.62 V) |
| Planted fault (auxiliary drains crossed) | caught | caught by LVS |

The extracted wiring is 789 fF in all. The capacitance of each signal net, with the coupling to the other nets included, replaces the wire-load estimates that the schematic used to carry:

| Net | Extracted (fF) | Former estimate (fF) |
|---|---|---|
| dp, dn | 71.1, 70.5 | 30, 30 |
| cp, cn | 88.4, 88.4 | 20, 20 |
| auxs | 147.7 | 10 |

Note that 56 fF of the dp and cp figures is the coupling between the source and drain strips of M3, and that most of auxs is its coupling to iaux in the auxiliary mirror.

## Tools

The project needs ngspice (45), the sky130A kit under `$PDK_ROOT`, Python 3.11 with the packages in `requirements.txt`, and `signoff`, the project's sign-off command. `signoff run signoff/apd_lna.toml` judges every row of the specification over the corners and mismatch. Its last line decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is not a sign-off.

## Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | The review cases of the plan, their fixes and the runs that cover them |
| doc/design_notes.rst | Design failures met, with cause and fix |
| doc/volterra_analysis.rst | First-cut sizing of the linearizer from the power-series and Volterra analysis |
| doc/level_sweep.rst | Recorded two-tone level sweep at tt |
