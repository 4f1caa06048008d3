# lna

An inductorless wideband low-noise amplifier for SKY130, for the front end of a multi-standard
receiver. A common-gate (CG) stage matches the 50 ohm input and a common-source (CS) stage senses
the same node. The CG device's channel noise reaches both drains with equal sign and cancels in the
differential output while the two path gains are equal, so each path has its own switched load
network, sized to keep the gains matched in all three gain ranges. Band 0.1 to 1 GHz,
supply 1.62 to 1.98 V, -40 to 85 C, no trim.

```
                vdd ─────────┬─────────────────────┬──────────────┐
                       [RLp network]          [RLn network]         │
                     hg, g3 ─┤ switches    hg, g3 ─┤ switches      │
                             │ cgo                  │ cso          lna_sf
  50 Ω ─┤├─ in (pad) ─── M1 (CG, gate g1)       M2 (CS) ──── outp = SF(cgo)
               │              │                     │              outn = SF(cso)
               │           lna_tail                 └─ g2 ─ Cc ── in
               │                                         └ Rb ── vbcs
  en ── lna_bias (beta multiplier, start-up) ── vbcg, vbtail, vbcs, vbsf
  hg, lo ── static gate in lna_core ── g3 = hg OR NOT lo, the third switches' gate
```

## Results

`.ci/run` in a clean clone of commit 37b96f6, with an empty HOME, printed SIGNOFF PASS for all six
configurations: every binding row is met at every corner, in all three gain ranges; both planted
faults of the top level, the planted slip in the third switches' gate decode and both layout faults
are caught; and each of the five cells passes DRC and LVS. The table gives each row's worst figure
over the five corners (tt, ss_cold, ss_hot, ff_hot, ff_hot_lowvdd) from that run. Every transistor
row runs with all five cells extracted from their layouts; model rows come from the Verilog-A model
fitted at each corner to the same extracted cells. The wiring between the cells is not drawn yet.
doc/datasheet.rst has the figure at every corner, the branch currents, the DC levels in each range,
the model against the transistors, the two-tone and range-change records, the plots and each cell's
area.

| Row | Limit | Worst | At | View |
|---|---|---|---|---|
| High-gain gain, 500 MHz | at least 14 dB | 17.39 dB | ff_hot_lowvdd | extracted |
| High-gain flatness, 0.1 to 1 GHz | at most 3 dB | 1.64 dB | ss_hot | extracted |
| S11, high gain, 0.1 to 1 GHz | at most -10 dB | -11.17 dB | ff_hot | extracted |
| S11, low gain, 0.1 to 1 GHz | at most -10 dB | -12.94 dB | ff_hot | extracted |
| S11, third range, 0.1 to 1 GHz | at most -10 dB | -13.23 dB | ff_hot | extracted |
| Gain step, high less low, 500 MHz | 5 to 7 dB | 5.21 dB | ff_hot_lowvdd | extracted |
| Gain step, low less third range, 500 MHz | 5 to 7 dB | 5.38 dB | ff_hot_lowvdd | extracted |
| Gain with hg and lo both 1, against high gain, 500 MHz | at most 0.1 dB | 0.00004 dB | tt | extracted |
| NF, high gain, 500 MHz | at most 5.0 dB | 4.75 dB | ff_hot_lowvdd | extracted |
| NF, high gain, 100 MHz | at most 5.5 dB | 5.14 dB | ff_hot_lowvdd | extracted |
| NF, high gain, 1 GHz | at most 5.5 dB | 5.06 dB | ss_hot | extracted |
| NF, low gain, 500 MHz | at most 6.5 dB | 6.17 dB | ff_hot_lowvdd | extracted |
| NF, third range, 500 MHz | at most 9.5 dB | 8.73 dB | ss_hot | extracted |
| NF, 10 mismatch samples at tt (hg 500 MHz, 100 MHz, 1 GHz; lg 500 MHz) | 5.0, 5.5, 5.5, 6.5 dB | 4.11, 4.33, 4.42, 5.52 dB | tt | extracted |
| Low-gain IIP3, 500 MHz | at least -8 dBm | 0.06 dBm | ss_cold | model |
| Third-range IIP3, 500 MHz | at least -8 dBm | -1.2 dBm | ss_cold | model |
| Model gain against transistors, 500 MHz (high, low, third) | at most 0.5 dB | 0.0018, 0.0007, 0.0007 dB | ss_hot, ss_hot, ff_hot | model and extracted |
| Model gain against transistors, 0.1 and 1 GHz (high, low, third) | at most 0.5 dB | 0.12, 0.0035, 0.023 dB | ss_hot, ff_hot_lowvdd, ss_hot | model and extracted |
| Model S11 against transistors, 1 GHz (high, low, third) | at most 1 dB | 0.031, 0.052, 0.032 dB | ff_hot_lowvdd | model and extracted |
| Supply current, high gain | at most 12 mA | 10.20 mA | tt | extracted |
| Supply current, third range | at most 12 mA | 11.14 mA | tt | extracted |
| Bias settling after en | at most 1 us | 0.62 us | ss_cold | extracted |
| Whole circuit from en, 500 MHz tone, high gain | at least 14 dB | 17.37 dB | ff_hot_lowvdd | extracted |
| Whole circuit, four codes: step low to third range | 5 to 7 dB | 5.37 dB | ff_hot_lowvdd | extracted |
| Whole circuit, four codes: hg and lo both 1 against high gain | at most 0.1 dB | 0.0011 dB | ss_cold | extracted |
| CS reference loop, phase margin | at least 45 deg | 90.0 deg | ff_hot | extracted |
| Stretch: NF, high gain, 500 MHz, tt | at most 3.8 dB | 3.98 dB, missed | tt | extracted |

The own rows (start-up, stability at the input and outputs, and the headroom rows over 10
mismatch samples at ff_hot_lowvdd) and each block's own row are in the datasheet.
The transistors' own two-tone (`make twotone` on the tree of commit 37b96f6, outside sign-off, every
cell extracted) gives an IIP3 of 0.82 to 11.52 dBm in low gain and -0.70 to 8.51 dBm in the third
range over the five corners, 0.55 to 1.47 dB above the model at each corner and range.

## Set-up and use

Both commands run from a fresh clone on a machine with the kit under `PDK_ROOT`, ngspice, xschem,
Magic, netgen, KLayout and `signoff`.

| Command | What it does |
|---|---|
| `make` | netlists the schematics, builds the gm/ID tables, draws the five cells in Magic, compiles the model, runs the sizing, and runs every bench at typical, the model bench included, with the results table (build/typical/spec/table.md) |
| `make test` | builds from source, runs the pytest tests, prints the open items and runs `signoff run` on each configuration in signoff/ over every corner and the mismatch samples |

`signoff` is a tool that the project needs: it runs the benches at every corner and judges each
figure against the specification's limits, and for the drawn core it runs DRC, LVS and the
extraction. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means every failing item
is on the list in signoff/pending.

| Configuration | Kind | Judges |
|---|---|---|
| signoff/lna.toml | models | every row of the specification, with all five cells extracted from their layouts |
| signoff/lna_core.toml | analog | DRC (Magic and KLayout), LVS and the range step with the core drawn, and the layout fault of the core |
| signoff/lna_tail.toml | analog | DRC, LVS and S11 in high gain with the tail drawn |
| signoff/lna_cscoup.toml | analog | DRC, LVS and NF at 500 MHz with the coupling drawn |
| signoff/lna_sf.toml | analog | DRC, LVS and the high-gain flatness with the followers drawn |
| signoff/lna_bias.toml | analog | DRC, LVS and the settling after en with the bias drawn, and the layout fault of the bias |

Other targets: `make layout` writes build/layout/CELL.gds for each cell, `make extract` extracts
and matches each one into build/extracted, `make layout-plot` redraws doc/CELL_layout.png from the
GDS, and `make crossings` runs each block's shortest bench at the four crossings outside the
sign-off corners (`VIEW=--schematic` for the schematics), recorded in doc/crossings.rst.

Other targets for the model and the datasheet:

| Target | What it does |
|---|---|
| `make model` | compiles model/lna.va with OpenVAF into build/model/lna.osdi (both commands do it) |
| `make twotone` | the low-gain and third-range two-tones on the transistors, every cell extracted, at the five corners, outside sign-off (build/twotone) |
| `make rangechange` | the range change with the largest step of the outputs' DC (hg falling with lo high), which is not the slowest change, with a 500 MHz tone, at ff_hot and ss_hot with a 470 pF and a 1 nF DC block, every cell extracted, outside sign-off (build/rangechange) |
| `make plots RUN=folder` | draws the datasheet's plots from a run folder (default build/signoff/lna) and the two-tone run |
| `make datasheet RUN=folder RUN_NAME=name` | writes doc/results.rst, the datasheet's tables, from the same run folder and the block runs beside it |

The IP has no synthesised logic: en, hg and lo act on transistors directly (the third switches' gate
hg OR NOT lo is six drawn transistors in lna_core), so there is no logic
bench and no OpenROAD flow.

Python needs numpy, scipy, scikit-rf, pytest and matplotlib; both commands install them from PyPI
when they are missing.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| in | in | about 0.6 V DC at tt | RF input, behind an external DC block (the benches use 470 pF) |
| outp, outn | out | source-follower outputs, DC coupled | differential output; outp follows the CG path, outn the CS path |
| en | in | CMOS | 1 enables; 0 turns the bias and every branch off |
| hg | in | CMOS | 1 high gain whatever lo is |
| lo | in | CMOS | with hg at 0: 1 the third range (about 6 dB below low gain), 0 low gain (about 6 dB below high gain) |
| vdd, vss | supply | 1.62 to 1.98 V | one supply |

Gain is v(outp, outn) over v(in). The low-gain outputs sit higher than the high-gain ones, and the
third range's higher again, because the loads fall. The DC block charges through the source and the input after en rises.
By the settling budget a block of up to 1 nF keeps the 1 us enable time; that has not been
simulated, since the benches use 470 pF.

## Cells

| Cell | Source | Contents |
|---|---|---|
| lna_core | xschem/lna_core.sch, layout/lna_core.tcl | M1 (CG), M2 (CS), the two switched load networks of three segments each, the third switches' gate |
| lna_tail | xschem/lna_tail.sch, layout/lna_tail.tcl | CG tail, its gate filter, the CG gate decoupling |
| lna_cscoup | xschem/lna_cscoup.sch, layout/lna_cscoup.tcl | Cc from in to the CS gate (bottom plate on g2), Rb from its bias |
| lna_sf | xschem/lna_sf.sch, layout/lna_sf.tcl | two source followers with degenerated sinks, mirrored about one axis |
| lna_bias | xschem/lna_bias.sch, layout/lna_bias.tcl | constant-gm beta multiplier, start-up, enable, reference devices |
| lna | spice/lna.spice | hand-written top level |
| lna_model | model/lna.va | Verilog-A behavioural model with the pins of lna, fitted per corner by lna/model.py |

The sizes come from `lna/sizing.py` (gm/ID tables from `lna/lut.py`), which writes its
predictions to lna/prediction.csv. The benches are plain ngspice decks in benches/, measured by
`lna/measure.py`. doc/design_review.rst holds the review's findings and what covers each,
doc/design_notes.rst the design failures met on the way, doc/crossings.rst the crossings.

Each cell is drawn in Magic by its script in layout/, with the kit's device generators, from the
sizes in its netlist, so a re-sizing redraws it. The cells are not yet placed and wired together:
a top-level assembly, with the wiring between the cells, is still to be drawn.

![lna_core layout](doc/lna_core_layout.png)

The layout of lna_core (drawn by `make layout-plot` from the GDS of `make layout` on the tree of
commit 37b96f6): the static gate and the range switches in their n-well at the top, the one row of
load units with a dummy at each end in the middle (the CG load's units interleaved on the left, the
CS load's on the right), and M1 (left) and M2 (right) below. The plots of the other four cells are
in doc/ beside it.
