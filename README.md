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

`make test` on the tree of commit 94563be printed SIGNOFF PASS for all six configurations: every
binding row is met at every corner, both planted circuit faults and both layout faults are caught,
and each of the five cells passes DRC and LVS. The table gives each row's worst figure over the
five corners (tt, ss_cold, ss_hot, ff_hot, ff_hot_lowvdd) from that run. Every transistor row runs
with all five cells extracted from their layouts; model rows come from the Verilog-A model
fitted at each corner to the same extracted cells. The wiring between the cells is not drawn yet.
doc/datasheet.rst has the figure at every corner, the branch currents, the DC levels, the model
against the transistors, the two-tone records, the plots and each cell's area.

| Row | Limit | Worst | At | View |
|---|---|---|---|---|
| High-gain gain, 500 MHz | at least 14 dB | 17.28 dB | ff_hot_lowvdd | extracted |
| High-gain flatness, 0.1 to 1 GHz | at most 3 dB | 1.73 dB | ss_hot | extracted |
| S11, high gain, 0.1 to 1 GHz | at most -10 dB | -11.05 dB | ff_hot | extracted |
| S11, low gain, 0.1 to 1 GHz | at most -10 dB | -13.00 dB | ff_hot | extracted |
| Gain step, high less low, 500 MHz | 5 to 7 dB | 5.37 dB | ff_hot_lowvdd | extracted |
| NF, high gain, 500 MHz | at most 5.0 dB | 4.78 dB | ff_hot_lowvdd | extracted |
| NF, high gain, 100 MHz | at most 5.5 dB | 5.14 dB | ff_hot_lowvdd | extracted |
| NF, high gain, 1 GHz | at most 5.5 dB | 5.14 dB | ss_hot | extracted |
| NF, low gain, 500 MHz | at most 6.5 dB | 6.27 dB | ff_hot_lowvdd | extracted |
| NF, 10 mismatch samples at tt (hg 500 MHz, 100 MHz, 1 GHz; lg 500 MHz) | 5.0, 5.5, 5.5, 6.5 dB | 4.09, 4.29, 4.45, 5.54 dB | tt | extracted |
| Low-gain IIP3, 500 MHz | at least -8 dBm | 0.02 dBm | ss_cold | model |
| Model gain against transistors, high gain, 500 MHz | at most 0.5 dB | 0.0029 dB | ss_hot | model and extracted |
| Model gain against transistors, low gain, 500 MHz | at most 0.5 dB | 0.0009 dB | ss_hot | model and extracted |
| Model gain against transistors, high gain, 0.1 and 1 GHz | at most 0.5 dB | 0.40 dB | ss_hot | model and extracted |
| Model gain against transistors, low gain, 0.1 and 1 GHz | at most 0.5 dB | 0.032 dB | ss_hot | model and extracted |
| Model S11 against transistors, high gain, 1 GHz | at most 1 dB | 0.095 dB | ss_cold | model and extracted |
| Model S11 against transistors, low gain, 1 GHz | at most 1 dB | 0.077 dB | ff_hot_lowvdd | model and extracted |
| Supply current, high gain | at most 12 mA | 10.20 mA | tt | extracted |
| Bias settling after en | at most 1 us | 0.63 us | ss_cold | extracted |
| Whole circuit from en, 500 MHz tone, high gain | at least 14 dB | 17.26 dB | ff_hot_lowvdd | extracted |
| CS reference loop, phase margin | at least 45 deg | 90.0 deg | ff_hot | extracted |
| Stretch: NF, high gain, 500 MHz, tt | at most 3.8 dB | 4.00 dB, missed | tt | extracted |

The own rows (start-up, stability at the input and outputs, and the headroom rows over 10
mismatch samples at ff_hot_lowvdd) and each block's own row are in the datasheet.
The transistors' own low-gain two-tone (`make twotone`, outside sign-off, every cell extracted) gives
0.71 to 11.3 dBm, 0.6 to 1.4 dB above the model at each corner.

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
| `make twotone` | the low-gain two-tone on the transistors, every cell extracted, at the five corners, outside sign-off (build/twotone) |
| `make rangechange` | the largest range change (hg falling with lo high) with a 500 MHz tone, at ff_hot and ss_hot with a 470 pF and a 1 nF DC block, every cell extracted, outside sign-off (build/rangechange) |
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

The layout of lna_core (drawn by `make layout-plot` from the GDS of `make layout`): the switches in
their n-well at the top, the interleaved row of load units with a dummy at each end in the middle,
and M1 (left) and M2 (right) below. The plots of the other four cells are in doc/ beside it.
