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

RESULTS_TABLE

## Set-up and use

Both commands run from a fresh clone on a machine with the kit under `PDK_ROOT`, ngspice, xschem
and `signoff`.

| Command | What it does |
|---|---|
| `make` | netlists the schematics, builds the gm/ID tables, runs the sizing, and runs every bench at typical with the results table (build/typical/spec/table.md) |
| `make test` | builds from source, runs the pytest tests, prints the open items and runs `signoff run signoff/lna.toml` over every corner and the mismatch samples |

`signoff` is a tool that the project needs: it runs the benches at every corner and judges each
figure against the specification's limits. Only its last line SIGNOFF PASS means signed off.
SIGNOFF OPEN means every failing item is on the list in signoff/pending.

Python needs numpy, scipy, scikit-rf, pytest and matplotlib (`.ci/run` installs them).
