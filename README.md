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

`make test` of commit 06b0795 printed SIGNOFF PASS for both configurations: every binding row is
met at every corner, both planted circuit faults and the layout fault are caught, and lna_core
passes DRC and LVS. The table gives each row's worst figure over the five corners (tt, ss_cold,
ss_hot, ff_hot, ff_hot_lowvdd) from that run. Transistor rows run with lna_core extracted from its
layout and the other cells as schematics, so signoff prints them as "met on the schematic"; model
rows come from the Verilog-A model fitted at each corner. doc/datasheet.rst has the figure at every
corner, the branch currents, the DC levels, the model against the transistors, the two-tone
records and the plots.

| Row | Limit | Worst | At | View |
|---|---|---|---|---|
| High-gain gain, 500 MHz | at least 14 dB | 17.27 dB | ff_hot_lowvdd | extracted core |
| High-gain flatness, 0.1 to 1 GHz | at most 3 dB | 1.67 dB | ss_hot | extracted core |
| S11, high gain, 0.1 to 1 GHz | at most -10 dB | -11.4 dB | ff_hot | extracted core |
| S11, low gain, 0.1 to 1 GHz | at most -10 dB | -13.4 dB | ff_hot | extracted core |
| Gain step, high less low, 500 MHz | 5 to 7 dB | 5.37 dB | ff_hot_lowvdd | extracted core |
| NF, high gain, 500 MHz | at most 5.0 dB | 4.69 dB | ff_hot_lowvdd | extracted core |
| NF, high gain, 100 MHz | at most 5.5 dB | 5.08 dB | ff_hot_lowvdd | extracted core |
| NF, high gain, 1 GHz | at most 5.5 dB | 5.03 dB | ss_hot | extracted core |
| NF, low gain, 500 MHz | at most 6.5 dB | 6.21 dB | ff_hot_lowvdd | extracted core |
| NF, 10 mismatch samples at tt (hg 500 MHz, 100 MHz, 1 GHz; lg 500 MHz) | 5.0, 5.5, 5.5, 6.5 dB | 4.00, 4.23, 4.33, 5.43 dB | tt | extracted core |
| Low-gain IIP3, 500 MHz | at least -8 dBm | -0.05 dBm | ss_cold | model |
| Model gain against transistors, high gain, 500 MHz | at most 0.5 dB | 0.0033 dB | ss_hot | model and extracted core |
| Model gain against transistors, low gain, 500 MHz | at most 0.5 dB | 0.0013 dB | ss_hot | model and extracted core |
| Supply current, high gain | at most 12 mA | 10.27 mA | tt | extracted core |
| Bias settling after en | at most 1 us | 0.57 us | ss_cold | extracted core |
| Whole circuit from en, 500 MHz tone, high gain | at least 14 dB | 17.25 dB | ff_hot_lowvdd | extracted core |
| CS reference loop, phase margin | at least 45 deg | 94.6 deg | ff_hot | extracted core |
| Stretch: NF, high gain, 500 MHz, tt | at most 3.8 dB | 3.92 dB, missed | tt | extracted core |

The own rows (start-up, stability at the input and outputs, and the headroom rows over 10
mismatch samples at ff_hot_lowvdd) are in the datasheet. The transistors' own low-gain two-tone
(`make twotone`, outside sign-off) gives 0.84 to 11.4 dBm, 0.9 to 2.1 dB above the model at each
corner.

## Set-up and use

Both commands run from a fresh clone on a machine with the kit under `PDK_ROOT`, ngspice, xschem,
Magic, netgen, KLayout and `signoff`.

| Command | What it does |
|---|---|
| `make` | netlists the schematics, builds the gm/ID tables, draws lna_core in Magic, compiles the model, runs the sizing, and runs every bench at typical, the model bench included, with the results table (build/typical/spec/table.md) |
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

Other targets for the model and the datasheet:

| Target | What it does |
|---|---|
| `make model` | compiles model/lna.va with OpenVAF into build/model/lna.osdi (both commands do it) |
| `make twotone` | the low-gain two-tone on the transistors, extracted core, at the five corners, outside sign-off (build/twotone) |
| `make plots RUN=folder` | draws the datasheet's plots from a run folder (default build/signoff/lna) and the two-tone run |
| `make datasheet RUN=folder RUN_NAME=name` | writes doc/results.rst, the datasheet's tables, from the same run folder |

The IP has no synthesised logic: en and hg act on transistors directly, so there is no logic
bench and no OpenROAD flow.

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
| lna_model | model/lna.va | Verilog-A behavioural model with the pins of lna, fitted per corner by lna/model.py |

The sizes come from `lna/sizing.py` (gm/ID tables from `lna/lut.py`), which writes its
predictions to lna/prediction.csv. The benches are plain ngspice decks in benches/, measured by
`lna/measure.py`. doc/design_review.rst holds the review's findings and what covers each,
doc/design_notes.rst the design failures met on the way, doc/crossings.rst the crossings.

![lna_core layout](doc/lna_core_layout.png)

The layout of lna_core (drawn by `make layout-plot` from the GDS of `make layout`): the switches in
their n-well at the top, the interleaved row of load units with a dummy at each end in the middle,
and M1 (left) and M2 (right) below.
