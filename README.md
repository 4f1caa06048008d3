# lna

An inductorless wideband low-noise amplifier for SKY130, for the front end of a multi-standard
receiver. A common-gate (CG) stage matches the 50 ohm input and a common-source (CS) stage senses
the same node. The CG device's channel noise reaches both drains with equal sign and cancels in the
differential output while the two path gains are equal, so each path has its own switched load
network, sized to keep the gains matched in both of the two gain ranges. Band 0.1 to 1 GHz,
supply 1.62 to 1.98 V, -40 to 85 C, no trim.

```
                vdd ─────────┬─────────────────────┬──────────────┐
                       [RLp network]          [RLn network]         │
                        hg ─┤ switch          hg ─┤ switch          │
                             │ cgo                  │ cso          lna_sf
  50 Ω ─┤├─ in (pad) ─── M1 (CG, gate g1)       M2 (CS) ──── outp = SF(cgo)
               │              │                     │              outn = SF(cso)
               │           lna_tail                 └─ g2 ─ Cc ── in
               │                                         └ Rb ── vbcs
  en ── lna_bias (beta multiplier, start-up) ── vbcg, vbtail, vbcs, vbsf
```

## Results

Every figure below comes from `signoff run` on the two configurations, run by `.ci/run` in a clean
clone of commit 3b3ad86. lna_core is extracted from its Magic layout (capacitance only), and the
other four cells are simulated from their schematics; signoff's own table prints these rows as
"met on the schematic", because not every cell is extracted. The run of signoff/lna.toml prints
SIGNOFF OPEN: the three rows judged on the Verilog-A model are open, since the model is not built
yet (see signoff/pending). The run of signoff/lna_core.toml prints SIGNOFF PASS: DRC (Magic and
KLayout) clean, LVS matched, layout fault caught, and the range step of the drawn core is 5.37 to
5.88 dB.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | ff_hot_lowvdd | Unit |
|---|---|---|---|---|---|---|---|
| High-gain gain, 500 MHz | at least 14 | 18.18 | 17.67 | 17.57 | 18.11 | 17.27 | dB |
| High-gain flatness, 0.1 to 1 GHz | at most 3 | 1.24 | 1.60 | 1.67 | 0.89 | 0.93 | dB |
| S11, high gain, 0.1 to 1 GHz | at most -10 | -11.8 | -12.2 | -11.8 | -11.4 | -11.5 | dB |
| S11, low gain, 0.1 to 1 GHz | at most -10 | -13.9 | -13.9 | -13.5 | -13.4 | -13.8 | dB |
| Gain step, high less low | 5 to 7 | 5.80 | 5.88 | 5.57 | 5.65 | 5.37 | dB |
| NF, high gain, 500 MHz | at most 5.0 | 3.92 | 3.19 | 4.54 | 4.59 | 4.69 | dB |
| NF, high gain, 100 MHz | at most 5.5 | 4.16 | 3.31 | 4.60 | 5.05 | 5.08 | dB |
| NF, high gain, 1 GHz | at most 5.5 | 4.23 | 3.56 | 5.03 | 4.84 | 4.98 | dB |
| NF, low gain, 500 MHz | at most 6.5 | 5.27 | 4.48 | 6.00 | 6.03 | 6.21 | dB |
| Bias settling after en | at most 1.0 | 0.42 | 0.57 | 0.46 | 0.37 | 0.29 | us |
| Supply current, ramp over toggle | 0.98 to 1.02 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | |
| Input reflection, 10 MHz to 10 GHz | at most 0 | -1.84 | -1.72 | -1.70 | -1.88 | -1.84 | dB |
| Output resistance, least, 10 MHz to 10 GHz | at least 0 | 22.0 | 20.9 | 18.4 | 22.1 | 18.5 | ohm |
| Function bench, 500 MHz tone, high gain | at least 14 | 18.2 | 17.7 | 17.5 | 18.1 | 17.2 | dB |
| CS reference loop, phase margin | at least 45 | 96.0 | 98.7 | 97.7 | 94.6 | 97.2 | deg |

At typical only: supply current in high gain 10.27 mA (limit 12 mA). Over 10 mismatch samples at
tt the worst NF is 4.00 dB (high gain, 500 MHz), 4.23 dB (100 MHz), 4.33 dB (1 GHz) and 5.43 dB
(low gain, 500 MHz). Over 10 mismatch samples at ff_hot_lowvdd the tail keeps 0.124 V of VDS above
VDSAT (own row, at least 0.1 V), M1 at least 0.421 V of VDS, VX stays within 0.589 to 0.614 V and
the high-gain gain at least 17.17 dB. The stretch row, high-gain NF at most 3.8 dB at 500 MHz and
tt, is missed at 3.92 dB. Not yet measured: low-gain IIP3 and the model's gain agreement, which
need the model.

The drawn core is 11,010 um2. Its extraction (`signoff extract`, same commit) puts 25.9 fF on in
against a 100 fF budget, 63.0 fF on cgo and 171.8 fF on cso. The crossings outside the sign-off
corners are in doc/crossings.rst.

## Set-up and use

Both commands run from a fresh clone on a machine with the kit under `PDK_ROOT`, ngspice, xschem,
Magic, netgen, KLayout and `signoff`.

| Command | What it does |
|---|---|
| `make` | netlists the schematics, builds the gm/ID tables, draws lna_core in Magic, runs the sizing, and runs every bench at typical with the results table (build/typical/spec/table.md) |
| `make test` | builds from source, runs the pytest tests, prints the open items and runs `signoff run` on each configuration in signoff/ over every corner and the mismatch samples |

`signoff` is a tool that the project needs: it runs the benches at every corner and judges each
figure against the specification's limits, and for the drawn core it runs DRC, LVS and the
extraction. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means every failing item
is on the list in signoff/pending.

| Configuration | Kind | Judges |
|---|---|---|
| signoff/lna.toml | models | every row of the specification, with lna_core extracted from its layout and the other cells as schematics |
| signoff/lna_core.toml | analog | DRC (Magic and KLayout), LVS and the range step of the drawn core |

Other targets: `make layout` writes build/layout/lna_core.gds, `make layout-plot` redraws
doc/lna_core_layout.png from it, and `make crossings` runs each block's shortest bench at the four
crossings outside the sign-off corners (`VIEW=--schematic` for the core's schematic), recorded in
doc/crossings.rst.

Python needs numpy, scipy, scikit-rf, pytest and matplotlib; both commands install them from PyPI
when they are missing.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| in | in | about 0.6 V DC at tt | RF input, behind an external DC block (the benches use 470 pF) |
| outp, outn | out | source-follower outputs, DC coupled | differential output; outp follows the CG path, outn the CS path |
| en | in | CMOS | 1 enables; 0 turns the bias and every branch off |
| hg | in | CMOS | 1 high gain, 0 low gain (about 6 dB less) |
| vdd, vss | supply | 1.62 to 1.98 V | one supply |

Gain is v(outp, outn) over v(in). The low-gain outputs sit higher than the high-gain ones,
because the loads fall. The DC block charges through the source and the input after en rises.
By the settling budget a block of up to 1 nF keeps the 1 us enable time; that has not been
simulated, since the benches use 470 pF.

## Cells

| Cell | Source | Contents |
|---|---|---|
| lna_core | xschem/lna_core.sch, layout/lna_core.tcl | M1 (CG), M2 (CS), the two switched load networks, drawn in Magic |
| lna_tail | xschem/lna_tail.sch | CG tail, its gate filter, the CG gate decoupling |
| lna_cscoup | xschem/lna_cscoup.sch | Cc from in to the CS gate, Rb from its bias |
| lna_sf | xschem/lna_sf.sch | two source followers with degenerated sinks |
| lna_bias | xschem/lna_bias.sch | constant-gm beta multiplier, start-up, enable, reference devices |
| lna | spice/lna.spice | hand-written top level |

The sizes come from `lna/sizing.py` (gm/ID tables from `lna/lut.py`), which writes its
predictions to lna/prediction.csv. The benches are plain ngspice decks in benches/, measured by
`lna/measure.py`. doc/design_review.rst holds the review's findings and what covers each,
doc/design_notes.rst the design failures met on the way, doc/crossings.rst the crossings.

![lna_core layout](doc/lna_core_layout.png)

The layout of lna_core (drawn by `make layout-plot` from the GDS of `make layout`): the switches in
their n-well at the top, the interleaved row of load units with a dummy at each end in the middle,
and M1 (left) and M2 (right) below.
