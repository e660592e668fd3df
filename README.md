# apd_lna

apd_lna is a 2.1 GHz fully differential low-noise amplifier for the receive path of a SKY130 radio. Its IIP3 is raised by active post-distortion: an nfet_01v8_lvt auxiliary pair, driven from the cascode nodes of the main pair, adds a third-order drain current of opposite sign to the main pair's own. Because both pairs are differential, the even-order terms stay in the common mode and a bond wire in the ground return does not spoil the cancellation. The design runs from 1.62 to 1.98 V over -40 to 85 C with a 100 ohm differential source and load.

```
          lumped match              lna_core                              lumped output section
 inp --Cb--Lg--+-- M1P gate  M3P cascode (gate on the filtered vdd)   dp --+-- Ld (centre tap to vdd)
               |             cp = M1P drain = M2P gate                     |-- Lo -- outp
              Rg  vg         M2P drain on dp                              Cd          100 ohm
               |             M1P source --Ls--+-- tail --Rt--Ct-- vss                 load
 inn --Cb--Lg--+-- M1N gate  (N side alike)   main tail mirror  <-- imain <-- bias_cgm
                                              aux tail mirror   <-- iaux  <-- bias_ptat
                                                                   (trim2..0, aux_en)
```

| Block | File | Contents |
|---|---|---|
| lna_core | spice/lna_core.spice | Main pair M1, cascodes M3, auxiliary pair M2 and the two tail mirrors (drawn) |
| gate_bias | spice/gate_bias.spice | Gate-bias replica of M1 and the poly gate resistors |
| bias_cgm | spice/bias_cgm.spice | Constant-gm beta multiplier with a 2 um pair, lvt cascodes and start-up (drawn) |
| bias_ptat | spice/bias_ptat.spice | Weak-inversion PTAT cell with start-up and the 3-bit binary DAC |
| lna_core layout | layout/lna_core.py | klayout.db script of the core, checked by signoff/lna_core.toml |
| bias_cgm layout | layout/bias_cgm.py | klayout.db script of the constant-gm cell, checked by signoff/bias_cgm.toml |
| lna_top | spice/lna_top.spice | The four blocks, the MIM and poly parts outside the core, the lumped parts, and the wire-load and wiring resistance estimates |
| inductor_q, capacitor_q, inductor_ct | spice/lumped.spice | Lumped parts with a stated Q at 2.1 GHz, and the centre-tapped drain inductor |
| trim table | spice/trim_table.spice | Trim code of each process corner, MOS and passives together |

## Results

The datasheet (`doc/datasheet.rst`) gives every row at every corner and crossing. The core lna_core and the constant-gm cell bias_cgm are simulated from their extracted layouts (C only, by Magic through signoff), with the core's port wiring resistance as resistors in the top level. The gate bias, the PTAT cell and the lumped parts are schematics. signoff prints such rows as "on the schematic", because part of the circuit is still schematic. The figures come from `.ci/run` on a clean clone of commit c133bad with an empty HOME (finished 2026-12-24 02:34 UTC in 10 min 48 s on 8 cores, `signoff run signoff/apd_lna.toml` and `signoff run signoff/crossings.toml`; the first ended SIGNOFF OPEN with its open row in `signoff/pending`, the second SIGNOFF PASS). The locked corners are tt (1.8 V, 27 C), ss with high passives at 1.62 V and ff with low passives at 1.98 V, each at -40 and 85 C. The crossings are ff with high passives (-40 C at 1.98 V, 85 C at 1.62 V) and ss with low passives (-40 C at 1.62 and at 1.98 V).

| Row | Limit | tt | Worst locked corner | Worst crossing |
|---|---|---|---|---|
| Transducer gain Sdd21 at 2.1 GHz | at least 10 dB | 11.40 dB | 10.34 dB (ss_hot) | 10.66 dB (ffhi_cold) |
| Sdd11, 2.0 to 2.2 GHz | at most -8 dB | -13.40 dB | -9.24 dB (ss_hot) | -9.21 dB (sslo_cold) |
| Noise figure at 2.1 GHz | at most 5 dB | 2.13 dB | 3.25 dB (ss_hot) | 2.84 dB (ffhi_hot) |
| IIP3, two tones of -25 dBm at 2.05 and 2.15 GHz | at least -7 dBm | +4.56 dBm | -3.81 dBm (ss_cold) | +0.36 dBm (sslo_cold) |
| IIP3 gain over the auxiliary tail off (tt only) | at least 6 dB | 6.42 dB |  |  |
| Common-mode to differential rejection, 30 mismatch samples (tt only) | at least 25 dB | 41.01 dB (least sample) |  |  |
| Auxiliary tail VDS at ss_cold, 1.62 V | at least 100 mV |  | 131.1 mV (ss_cold) | 123.1 mV (sslo_cold) |
| Supply power (tt only) | at most 12 mW | 10.20 mW |  |  |
| Rollett K, 0.1 to 10 GHz | above 1 | 9.12 | 4.69 (ff_hot) | 7.79 (sslo_cold) |
| Gain of a -30 dBm tone from power-up | at least 10 dB | 11.39 dB | 10.32 dB (ss_hot) |  |
| Common-mode mu, 0.1 to 10 GHz (project row) | at least 1 | 1.005 | 1.005 (ss_hot) | 1.005 (ffhi_hot) |
| Common-mode input resistance, output common mode open (project row) | at least 0 ohm | 6.5 ohm | 4.3 ohm (ff_cold) | 3.7 ohm (sslo_cold_hv) |
| Auxiliary tail change from 1.62 to 1.98 V (project row) | at most 10 % | 5.1 % | 8.3 % (ss_cold) | 8.7 % (sslo_cold) |
| Trim table loss against the best code (project row) | at most 1 dB | 0.00 dB | 0.45 dB (ss_hot) | 0.00 dB (ffhi_cold) |
| IM3 slope, -35 to -25 dBm (project row) | 2.5 to 3.5 | 2.33 | 1.35 (ff_cold) |  |
| Model IIP3 less transistor IIP3 | -1.5 to 1.5 dB | +0.20 dB | +0.92 dB (ff_hot) |  |
| Fitted auxiliary mirror ratio (project row) | 3.4 to 4.6 | 3.97 | 3.78 (ss_cold) |  |
| Sdd21, 30 mismatch samples at tt (project row) | at least 10 dB | 11.23 dB (least sample) |  |  |
| IIP3, 10 mismatch samples at tt (project row) | at least -7 dBm | +4.05 dBm (least sample) |  |  |
| Main tail current spread, sigma over mean, 30 samples at tt (project row) | at most 0.05 | 0.035 |  |  |

With the core and the constant-gm cell extracted, the two-tone level sweep (`doc/level_sweep.rst`, `make sweep` at commit e39db15) gives an IIP3 gain at tt that rises from 3.2 dB at -45 dBm a tone to 6.4 dB at -25 dBm (IIP3 +1.5 to +4.6 dBm) and falls to 3.2 dB at -20 dBm. At ff_cold it rises from -0.1 to 2.4 dB over the same levels (IIP3 -2.3 to 0.0 dBm).

The same sweep splits each IM3 product into the main pair's part and the auxiliary part, and the split accounts for the IM3 slope row. From -35 to -25 dBm the main part rises at 3.0 dB per dB at both corners. The auxiliary part rises more slowly as the auxiliary pair compresses (2.8 dB per dB at tt, 2.4 at ff_cold) and starts above the main part (1.3 to 1.4 times at tt and 1.6 to 1.8 times at ff_cold, at -35 dBm). The two therefore cancel more deeply as the level rises, and the sum rises more slowly than either part. At tt the ratio comes down to 1.03 and 1.09 at -25 dBm, 10 to 12 degrees from opposition, and the slopes are 2.33 (upper product) and 2.48 (lower). At ff_cold the auxiliary part falls below the main part between -30 and -25 dBm. The upper product is within 4 degrees of opposition, so it passes close to a null there and its output rises only 2.8 dB from -30 to -25 dBm, which gives a slope of 1.35. The lower product stays 32 to 37 degrees from opposition, cannot null, and has a slope of 2.64. The low slope thus marks the cancellation null lying inside the slope range, at tt as well as at ff_cold. These are the slopes that the im3_slope row reads, 2.33 at tt and 1.35 at ff_cold, both below 2.5. Every unmet row is listed, with its reason, in `signoff/pending`, which CI prints.

## Planted faults

Each planted fault is a patch in `tests/faults/`, applied by signoff to a copy of the project, and each must be caught. The results are from the same `.ci/run` at c133bad.

| Fault | Patch | Caught by |
|---|---|---|
| Auxiliary drains crossed, in the schematic and the layout | aux_crossed.patch | iip3_gain: 0.08 dB at tt (at least 6) |
| Auxiliary tail output 72 fingers instead of 96, in both views | aux_mirror_short.patch | aux_mirror_ratio of the fitted model: 2.83 at ss_cold (3.4 to 4.6) |
| Auxiliary drains swapped in the layout alone | layout_aux_drain_swap.patch | LVS of signoff/lna_core.toml |

## Operating limits

You can terminate the common mode of the input and of the output with any passive impedance: the common-mode two-port has a mu factor of 1 or more from 0.1 to 10 GHz at every corner and crossing, so no passive termination makes it oscillate. The benches tried 25 ohm at both sides and an open output common mode, and the function bench adds a 50 mV common-mode step at its input. The drain inductor must be one centre-tapped spiral with a coupling of about 0.8 between its halves. The coupling sets the even-order drain impedance, which balances the two IM3 products: at 0.9 the IIP3 gain at tt fell to 5.75 dB against 6.50 dB at 0.8 (design notes, Linearizer lost on the redrawn core).

The IIP3 at -25 dBm a tone is not the small-signal IIP3. Use the level sweep when you budget a receiver for weaker signals. The 30 ns two-tone run that the specification sets is not settled. At tt on the extracted core and constant-gm cell it gives +4.56 dBm, and the same bench run for 200 ns gives +4.66 dBm (+4.65 dBm at reltol 1e-4), so the 30 ns figure is 0.10 dB low (Settled two-tone IIP3, `make settled` at a7263e6).

A single tone at 2.1 GHz compresses the gain by 1 dB at an input of -9.86 dBm (output +0.54 dBm) at tt on the extracted core and constant-gm cell, from a small-signal gain of 11.40 dB (Single-tone compression, `make compression` at a7263e6). Near compression, ngspice's default reltol of 1e-3 lets integration error lift the cascode gate by about 20 mV and reads the gain 0.08 dB high, so run large-signal benches of your own at reltol 1e-5.

The trim code is chosen per process corner at 27 C and 1.8 V and held over supply and temperature. Set trim2..0 from the datasheet's Trim table, which gives the code of each process corner (the codes of `spice/trim_table.spice`).

The gain can be below its specified value until the main pair's gate bias has settled. The power-up gain row above is measured 1.1 us after the end of a 100 ns supply ramp; allow as long before you rely on the gain (datasheet, Operating conditions).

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

`make layout` draws the core into `build/gds/`, and `make model` compiles the behavioural core (`model/lna_core.va`) with OpenVAF into `build/model/`, where the models configuration loads it. `make signoff` runs the whole sign-off of the three configurations (the drawn core alone, the locked corners and the crossings), and `make sweep` records the two-tone level sweep at tt and ff_cold on the extracted core and constant-gm cell (`doc/level_sweep.rst` and `doc/level_sweep.png`). `make model-sweep`, `make settled`, `make compression` and `make curves` record the other sweeps of the datasheet, and `make touchstone` writes the S-parameters of each corner to `build/touchstone/`.

## Layout

![lna_core layout](doc/layout.png)

The core is drawn by `layout/lna_core.py`, a klayout.db script. `make layout` writes `build/gds/lna_core.gds` (GDS files are not committed), and `make layout-png` redraws `doc/layout.png`. The cell is 81.65 by 86.11 um, 7031 um².

From the bottom up, the rows hold the auxiliary tail mirror (four rows, with the XMAR fingers spread evenly among the XMAT fingers), the auxiliary pair M2P/N, the cascodes M3P/N (P left, N right), the main pair M1P/N and the main tail mirror with XMMR in its centre. M1 and M2 are interdigitated, and each row is the mirror image of itself about the vertical centre line with P and N exchanged, so the P and N nets get the same wiring. Every row ends in dummies tied to vss. A substrate tap rail runs between every two rows and joins the ring around the cell, which is vss. The RF fingers are contacted at both ends. M1's are 2.5 um wide, M2's 3.75 um and M3's 5 um. `make layout` prints the script's wiring resistance estimates, and `tests/test_layout_resistance.py` holds them to their budgets (ohm a side, commit 6a80eda):

| Net | Estimate | Budget |
|---|---|---|
| M1 gate | 10.91 | 12 |
| M2 gate | 18.56 | 20 |
| M2 gate tap to the M3 sources | 0.43 | 1 |
| M1 source strap | 1.97 | 2 |
| M1 drains to the M3 sources | 4.78 | 5 |
| M2 drain path | 3.83 | 5 |

Extraction is C only and leaves these out. The residue at the core's ports (10.91 ohm on each gate, 1.97 ohm on each source, 1.31 ohm on each drain) is carried in `spice/lna_top.spice` as resistors of 11, 2 and 1.3 ohm, so every row sees it.

The device table at the top of the script follows `spice/lna_core.spice`. When you change a size, change both and rerun `make layout`. Finger counts must be even, and the reference and output of a mirror must keep one finger width and length.

`signoff run signoff/lna_core.toml` checks the drawn core alone at tt, ss_cold (1.62 V, -40 C) and ff_hot (1.98 V, 85 C): DRC, LVS, C extraction, its own row and the planted layout fault. The row uses `benches/core_mirror.sp`, which feeds ideal references at their tt values (123 uA into imain, the typical code's 72 uA into iaux) and holds the main tail at 0.3 V of VDS. The figures below are from that run at commit 6a80eda.

| Check or row | Limit | Result |
|---|---|---|
| DRC (KLayout and Magic) | no violation | no violation |
| LVS | match | 10 devices and 13 ports match |
| Auxiliary tail against four times its reference, at 1.62 and 1.98 V | at most 10 % | 9.73 % (ss_cold, 1.62 V) |
| Planted fault (auxiliary drains crossed) | caught | caught by LVS |

The extracted wiring is 879 fF in all. The capacitance of each signal net, with the coupling to the other nets included, replaces the wire-load estimates that the schematic used to carry:

| Net | Extracted (fF) | Former estimate (fF) |
|---|---|---|
| dp, dn | 76.9, 76.3 | 30, 30 |
| cp, cn | 114.7, 114.6 | 20, 20 |
| auxs | 154.6 | 10 |

Note that 56 fF of the dp and cp figures is the coupling between the source and drain strips of M3, and that most of auxs is its coupling to iaux in the auxiliary mirror.

![bias_cgm layout](doc/layout_bias_cgm.png)

The constant-gm bias cell is drawn by `layout/bias_cgm.py` and measures 53.93 by 60.88 um, 3284 um². XM1 sits between the two halves of the XM2 group in one row of 7.2 by 2 um fingers with dummies at both ends, and the lvt cascodes continue that row with XM6 on both sides of XM5. The start-up devices, XR1 and the start-up capacitors take the next row, and an n-well above holds the PMOS output units on both sides of XM3 and of XM4, with dummies. A substrate ring surrounds the cell. `signoff run signoff/bias_cgm.toml` checks DRC, LVS and extraction, and its imain_supply row (change of the main reference from 1.62 to 1.98 V, at most 5 %) gives 2.25 % at tt, 2.20 % at ss_cold and 4.82 % at ff_hot (commit e71dbad). Every row of `signoff/apd_lna.toml` and `signoff/crossings.toml` simulates the cell extracted.

## Tools

The project needs ngspice (45), OpenVAF, the sky130A kit under `$PDK_ROOT`, Python 3.11 with the packages in `requirements.txt`, and `signoff`, the project's sign-off command. `signoff run signoff/apd_lna.toml` judges every row of the specification over the corners and mismatch. Its last line decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is not a sign-off.

## Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | The review cases of the plan, their fixes and the runs that cover them |
| doc/design_notes.rst | Design failures met, with cause and fix |
| doc/volterra_analysis.rst | First-cut sizing of the linearizer from the power-series and Volterra analysis |
| doc/level_sweep.rst | Recorded two-tone level sweep at tt and ff_cold on the extracted core and constant-gm cell, with each IM3 product split into its main and auxiliary parts |
| doc/crossings.rst | The shortest bench of each block at the crossings of the supply and temperature ranges, outside CI |
| doc/datasheet.rst | The datasheet: pins, operating conditions, results at every corner and crossing, curves, trim, lumped parts, layout, the model and what is not verified |
| doc/datasheet_results.rst | Results tables of the datasheet, generated by doc/datasheet_tables.py from a whole sign-off run |
| doc/model_sweep.rst | IIP3 against level and compression on the behavioural core at every corner (make model-sweep) |
| doc/settled_iip3.rst | The two-tone IIP3 after 30 ns and after 200 ns at tt (make settled) |
| doc/compression.rst | Single-tone compression at tt on the extracted core and constant-gm cell (make compression) |
| doc/touchstone.rst | The Touchstone files of make touchstone |
| doc/twotone_tolerance.rst | The two-tone tolerance ladder at tt and ff_cold and the chosen reltol and step (make tolerance) |
| doc/bias_tracking.rst | S21 and IIP3 with the drawn constant-gm cell against an ideal main reference, at every corner and crossing (make tracking) |
| doc/attempts/ | The three recorded attempts at the IM3 slope row |
