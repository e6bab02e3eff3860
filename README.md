# eisen-loom

A layout compiler for the SKY130 open process kit, written in plain Rust. From one description it
emits each cell's SPICE subcircuit, GDS layout (crate gds21) and LEF abstract (crate lef21): the
shapes and the devices are made by the same primitive calls, so the three views cannot disagree. Its
library holds the pieces precision analog blocks are made of (unit current sources, matched pairs,
ratioed mirrors, unit-source arrays, res_high_po strings, guard rings, MiM decoupling), its own
netlister and an array tiler. The first product is txdac8, the 8-bit differential current-steering DAC
that feeds a current-mode up-conversion mixer. The plan is the project's architecture document; the
locked specification is in signoff/*.limits.toml; what is not met yet is in signoff/pending.

## Setting up a fresh machine

Two commands, from the project's root:

    make all      # builds every cell's SPICE, GDS and LEF from source under build/
    make check    # the tests: cargo test, make all, signoff run signoff/prims.toml, the sizing check

`.ci/run` installs what these use and runs `make check` with an empty HOME.

## Tools the project needs

- `signoff`, the project's sign-off command (kind "analog", kit sky130): DRC (the kit's KLayout deck
  and Magic's full rules), LVS (Magic and netgen), extraction, LEF, the specification's rows over the
  locked corners and mismatch samples, and the planted faults. Only a run whose last line is
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure stands in signoff/pending.
- The sky130A kit under `$PDK_ROOT`, ngspice, Magic, netgen and KLayout (on PATH).
- Rust (cargo). Crates, each for a reason: gds21 (GDS writer), lef21 (LEF writer), chrono (the GDS
  date type, so that a cell's GDS bytes do not depend on the day it was written), clap (the command line), serde_json (reading
signoff's report.json for the sizing comparison).

## Commands

    eisen-loom prim isrc [--sigma-pct 0.7] [--l2 1.0] [--out build/isrc_cas]
    eisen-loom prim mos --w 2 --l 0.5 --nf 4 --name mos_nf4
    eisen-loom sizing unit                 # fitted mismatch coefficient, M1's W and L, predicted sigma
    eisen-loom sizing compare --from build/signoff/prims/report.json --row iu_sigma

Every command takes `--kit` (only `sky130`) and `--dev` (only `nfet_01v8` so far). Bad input gets a
one-line error naming the argument and what is allowed, exit status 2, and no file.

    make drc lvs pex          # signoff run signoff/prims.toml --only drc (lvs, pex)
    make bench CORNER=ff      # every bench at ff_cold and ff_hot (tt, ss, ff or a corner's name)
    make mc N=40              # the unit current over N mismatch samples against the sizing

## Layout of the repository

| path | holds |
|---|---|
| src/ | the crate: tech (layers, rules, devices, each citing its kit file), geom, cell, netlist, gds, lef, views, prim (mos, isrc), sizing, ngspice |
| sizing/ | the mismatch measurement script and its fixture, which the Pelgrom sizing reads |
| benches/ | ngspice decks of the primitives' rows |
| signoff/ | prims.toml (the primitive library's configuration), the locked limits, the pending list |
| tests/ | cargo tests and their fixtures |
| docs/ | the review table, the isrc_cas datasheet and its figures with the runs that made them |

Generated views (build/, GDS, extraction output, logs) are never committed.
