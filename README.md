# eisen-loom

eisen-loom is a layout compiler for the SKY130 open process kit, written in plain Rust. From one
description it writes each cell's SPICE subcircuit, GDS layout (crate gds21) and LEF abstract
(crate lef21). The primitive calls that draw the shapes also add the devices, so the three views
cannot disagree. The first product it is built for is txdac8, the 8-bit differential
current-steering DAC that feeds a current-mode up-conversion mixer.

## What exists today

| cell | made by | what it is |
|---|---|---|
| isrc_cas | `target/release/eisen-loom prim isrc` | the cascoded unit current source of txdac8, 4 uA, sized from the kit's measured mismatch |
| isrc_cas_2x2 | `target/release/eisen-loom prim isrc --tile 2x2` | four isrc_cas abutted at the cell's own pitch, the start of the unit array |
| mos_nf4 | `target/release/eisen-loom prim mos --w 2 --l 0.5 --nf 4 --name mos_nf4` | a four-finger nfet_01v8 with straps and a tap |
| mos_min | `target/release/eisen-loom prim mos --w 0.42 --l 0.15 --nf 1 --name mos_min` | the smallest transistor the generator accepts |
| ring | `target/release/eisen-loom prim mos --dev pfet_01v8 --w 2 --l 0.5 --nf 2 --ring n --name ring` | a two-finger pfet_01v8 inside an n+ guard ring in one n-well |
| pair | `target/release/eisen-loom prim pair --dev pfet_01v8 --units 4 --pattern cc --dummies 1 --ring n` | a common-centroid pfet_01v8 pair, each device 32 x 2 um |
| mirror_1to4 | `target/release/eisen-loom prim mirror --dev nfet_01v8 --ratio 1:4 --pattern abba --dummies 1 --ring p` | a 1:4 nfet_01v8 mirror in abba order inside a p+ guard ring |
| array4x4 | `target/release/eisen-loom array unary --rows 4 --cols 4 --order q2-walk --cell isrc_cas` | 15 unary segments of one isrc_cas in q2-walk order, a ring of dummy units and a p+ guard ring |
| array16x16 | `target/release/eisen-loom array unary --rows 16 --cols 16 --order q2-walk --cell isrc_cas` | the unit array of txdac8: 255 units in 15 unary segments of 16 and binary bits of 8, 4, 2 and 1 |
| string32 | `target/release/eisen-loom prim string --dev res_high_po --taps 32` | a res_high_po string of 31 equal units with 32 taps, dummies at the row ends and a p+ ring |
| string32_base234 | `target/release/eisen-loom prim string --dev res_high_po --taps 32 --base 234` | the gain trim's string: 234 units under the 32 taps |
| mim | `target/release/eisen-loom prim mim --c 2p` | a 2 pF cap_mim_m3_1 decoupling capacitor of two plates |
| mim_min | `target/release/eisen-loom prim mim --c 50f --name mim_min` | the smallest capacitor the generator draws |
| logic_inv1, logic_inv2, logic_inv4, logic_nand2, logic_nor2, logic_tg, logic_cap1, logic_dff | `target/release/eisen-loom prim logic --kind dff` | logic cells on one row height with vdd and vss rails, drawn from nfet_01v8 and pfet_01v8 strips |
| txdac8_dig | `target/release/eisen-loom dac dig` | txdac8's digital front end: predecoder, 19 bit slices of decode, flip-flop and driver on one clock |
| txdac8_otrim | `target/release/eisen-loom dac otrim` | one offset-trim DAC: 63 units of 1 uA in centroid order, each of the 6 bits switched on and off |

The first twenty-one pass DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic and
netgen), extraction and the LEF check in `make signoff`, and txdac8_dig and txdac8_otrim pass them
in `make signoff-txdac8`, with their benches dig, otrim_dc and otrim_step. The rows and their figures are in the datasheets of
isrc_cas, pair, mirror_1to4 and array4x4 in doc/, in the guide Resistor strings and MiM
capacitors for the strings and capacitors, in the guide Logic cells for the logic rows, and in the
guides txdac8_dig, the digital front end, txdac8_otrim, the offset-trim DAC, and The unit switch and the drivers' crossing voltage. The guides Guard rings, matched pairs and ratioed
mirrors and Unary current-source arrays tell how the others are drawn, and Gradient study of the
placement orders compares the orders of the tiler. Everything that is not built or not met yet
stands as a row in signoff/pending, which CI prints.

## Setting up a fresh machine

You need two commands, from the project's root, in any shell, even one with `PATH=/usr/bin:/bin`
and an empty HOME:

    make all
    make check

`make all` builds the compiler and writes every cell's SPICE, GDS and LEF under build/. `make
check` runs the tests (cargo test and the rule's tests), `make all`, `make rules`, `make signoff`,
`make signoff-txdac8` and the sizing check, in that order. It prints the clock as each stage starts
and ends, and writes each stage's time and exit status to build/stage-times.txt. Within a stage,
signoff prints a line as each of its checks ends. Its check spec runs all benches of a
configuration before it prints, so the stage signoff-txdac8 stays silent while bench dig runs (the
guide txdac8_dig, the digital front end, section Cost, gives how long). `.ci/run` runs `make check`
with an empty HOME and prints its own stages' times the same way.

The Makefile finds what it needs on this kind of machine by itself.

| what | where the Makefile takes it from |
|---|---|
| cargo and rustc | /root/.cargo/bin with `RUSTUP_HOME=/root/.rustup`; where there is none, `make setup` installs Debian's cargo and rustc |
| the crates | `CARGO_HOME`, by default .cargo-home inside the project (ignored by git), filled from crates.io on the first build |
| signoff, ngspice, Magic, netgen, KLayout | your PATH, then /usr/local/bin |
| the kit | `$PDK_ROOT/sky130A`, with `PDK_ROOT` at /opt/pdk unless you set it, as signoff does |
| Python with `klayout.db` | `$PYTHON_EXE`, else `python3` |

`make setup`, which the build runs first, stops with a one-line error that names whatever is
missing.

The compiler is target/release/eisen-loom. This README and the guides in doc/ call it by that
path, so every command line in them runs as written from the project's root after `make all`. A
test (tests/docs.rs) runs each of them into a scratch folder and fails on a non-zero exit. The
lines that call `signoff` or `ngspice` directly need the flow tools on your PATH, as they are in a
login shell here. The make targets need nothing of your PATH.

## Tools the project needs

| tool | for |
|---|---|
| `signoff` (kind "analog", kit sky130) | the project's sign-off: DRC, LVS, extraction, LEF, the specification's rows over the locked corners and mismatch samples, and the planted faults. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands in signoff/pending |
| the sky130A kit under `$PDK_ROOT`, ngspice, Magic, netgen, KLayout | used by signoff and by the mismatch measurement |
| Rust (cargo) | the compiler |
| Python with KLayout's `klayout.db` module | the library's own layout rule, rules/guard_ring.py, and its tests |

The crates are gds21 (GDS writer), lef21 (LEF writer), chrono (the GDS date type, so that a
cell's GDS bytes do not depend on the day it was written), clap (the command line), serde and
serde_json (reading signoff's report.json strictly, a repeated key being an error).

## Commands

    target/release/eisen-loom prim isrc --sigma-pct 0.7 --l2 1.0
    target/release/eisen-loom prim mos --w 2 --l 0.5 --nf 4 --name mos_nf4
    target/release/eisen-loom prim mirror --ratio 1:4 --pattern abba --dummies 1 --ring p --w 3 --l 12
    target/release/eisen-loom prim pair --units 4 --pattern cc --dummies 1 --ring p --w 4 --l 2 --name pair_nfet
    target/release/eisen-loom prim string --dev res_high_po --taps 32 --base 234
    target/release/eisen-loom prim mim --c 2p
    target/release/eisen-loom prim logic --kind nand2
    target/release/eisen-loom dac dig
    target/release/eisen-loom dac otrim
    target/release/eisen-loom bench dig-stimulus
    target/release/eisen-loom array unary --rows 4 --cols 4 --order q2-walk --cell isrc_cas
    target/release/eisen-loom array study --rows 16 --cols 16
    target/release/eisen-loom sizing unit
    target/release/eisen-loom sizing mirror --ratio 1:4 --w 3 --l 12
    target/release/eisen-loom sizing pair --dev pfet_01v8 --units 4 --w 4 --l 2
    target/release/eisen-loom sizing compare --from build/signoff/prims/report.json --row iu_sigma

`bench dig-stimulus` prints the clock and code sources of bench dig, and `bench dig --data
FILE` is that bench's post step, which reads the waveforms the deck wrote and prints its figures
(the guide txdac8_dig, the digital front end). `bench otrim --data FILE` is the post step of
bench otrim_dc (the guide txdac8_otrim, the offset-trim DAC). The last line reads the report of a whole `make
signoff` run. `target/release/eisen-loom --help`
and the same after a command list every option with its default.

| option | commands | default | allowed |
|---|---|---|---|
| `--kit` | all | sky130 | sky130 |
| `--dev` | all | nfet_01v8; prim string res_high_po, prim mim cap_mim_m3_1 | nfet_01v8 or pfet_01v8; isrc_cas and its arrays take nfet_01v8 only; prim string and prim mim their one device |
| `--out` | prim, array unary, dac dig, dac otrim | build/NAME | a folder that can be written |
| `--name` | prim mos, pair, mirror, string, mim, logic, array unary | mos, pair, mirror_MtoN, stringN or stringN_baseB, mim, logic_KIND, arrayROWSxCOLS | letters, digits and _, at most 32 characters (a GDSII structure name) |
| `--nf` | prim mos | 1 | 1 to 100 fingers, within the area bound |
| `--l2` | prim isrc | 1.0 um | 0.33 to 100 um, the cascode, while the tap reaches the strip (LU.2): 7.26 um for the default unit |
| `--tile` | prim isrc | none | ROWSxCOLUMNS, each 1 to 18 |
| `--sigma-pct` | prim isrc, array, sizing | 0.7 | a target from 0.1 to 5 % that the sizing can reach |
| `--ratio` | prim mirror, sizing mirror | none | M:N, each 1 to 64 units, within the area bound |
| `--units` | prim pair, sizing pair | 4 | 1 to 64 units of each device, within the area bound |
| `--pattern` | prim pair, mirror | cc, abba | row, abab, abba or cc, one that centres the devices |
| `--dummies` | prim pair, mirror | 1 | 0 to 4 at each row end |
| `--ring` | prim mos, pair, mirror | none | p for nfet_01v8, n for pfet_01v8 |
| `--rows`, `--cols` | array | none | 2, 4, 8 or 16, with at least 16 places |
| `--order` | array unary | q2-walk | row, abab, abba, cc or q2-walk |
| `--taps`, `--base` | prim string | none, 0 | 2 to 64 taps, 0 to 1000 units under them, within the area bound |
| `--w`, `--l` | prim mos, pair, mirror | none for mos; 4, 2 um for pair; 3, 12 um for mirror | W 0.42 to 100 um, L 0.15 to 100 um, on the 5 nm grid, within the area bound |
| `--w`, `--l`, `--cols` | prim string | 0.35, 1 um, the tapped units made odd | W 0.35 or 0.69 um, L 0.51 to 100 um, an odd 1 to 255 units a row, within the area bound |
| `--c` | prim mim | none | 50f to 20p, with f or p |
| `--kind` | prim logic | none | inv1, inv2, inv4, nand2, nor2, tg, cap1 or dff |
| `--data`, `--vdd` | bench dig | none, then `$SIGNOFF_VDD` | the file that bench dig's deck wrote, and the corner's supply |
| `--data` | bench otrim | none | the file that bench otrim_dc's deck wrote |

A strip or row longer than its end taps reach under the kit's latch-up rule needs `--ring`. The
area bound is 20,000 um2 of bounding box for prim mos, pair, mirror and string: a larger cell is
refused on `--l` with its area and the largest L that keeps the other options within the bound.
The largest cells at the bound pass DRC and LVS in under 4 minutes each (the guides Guard rings,
matched pairs and ratioed mirrors and Resistor strings and MiM capacitors). Bad
input gets a one-line error that names the argument and what is allowed, exit status 2, and no
file. A command writes all three views or none of them, and prints nothing when it cannot write
them. prim string and prim mim also write NAME.design.spice, the value they designed for, which
their benches read.

| make target | what it runs |
|---|---|
| `make signoff` | `signoff run signoff/prims.toml`, every check, row and fault of the primitives |
| `make signoff-txdac8` | `signoff run signoff/txdac8.toml`, every check, row and fault of txdac8's cells |
| `make drc`, `make lvs`, `make pex` | that one check of `signoff run`, on both configurations |
| `make bench CORNER=ff` | every bench at ff_cold and ff_hot (tt, ss, ff or one corner's name) |
| `make mc N=40` | the unit current, the mirror's ratio, the pair's offset and the array's unit current over N mismatch samples, against the sizing, and bench otrim_step over N samples |
| `make rules` | the library's guard-ring rule on the GDS of array4x4, array16x16 and txdac8_otrim (`make rules-test` runs its tests) |
| `make study` | the gradient study of the placement orders on the 16 x 16 array |
| `make crossings` | every bench of the primitives at the eight crossing corners, outside CI, with a summary of the rows met and missed (doc/crossings.md) |
| `make crossings-txdac8` | benches dig and otrim_dc at the eight crossing corners, in parallel on `JOBS` cores (all by default), outside CI, with the same summary; `TXCROSS=otrim_dc` runs one of them |
| `make sizing-check` | the sizing's predictions against the mismatch rows of the last `make signoff` |
| `make cases` | the committed case tests/cases/gtrim (string32's SPICE, LEF and design values) |
| `make setup` | the checks and the install of cargo described above |

## Layout of the repository

| path | holds |
|---|---|
| src/ | the crate, one module a primitive: tech, geom, cell, netlist, gds, lef, views, prim (contact, mos, isrc, ring, pattern, matched, mirror, pair, string, mim, logic), tiler (order, array, study), dac (the switch interface, txdac8_dig, bench dig's stimulus and post step, txdac8_otrim, bench otrim_dc's post step), passive (the kit's resistor and MiM formulas), lin, sizing, ngspice |
| rules/ | the library's own layout rule in KLayout Python, guard_ring.py, and its tests |
| sizing/ | the two mismatch measurement scripts and their fixtures, which the sizing reads |
| benches/ | the ngspice decks of the primitives' rows, of benches dig, otrim_dc and otrim_step, and of the unit switch and trim unit studies |
| signoff/ | prims.toml, txdac8.toml, the crossing corners, their wrappers and the summary of their runs, the wrappers of the switch and trim unit studies, the locked limits, the pending list |
| tests/ | cargo tests, their fixtures, the committed case tests/cases/gtrim and the planted faults |
| doc/ | the review table (doc/design_review.rst), the guides, the datasheets, the crossings and the txdac8 switch interface |

Generated views (build/, GDS, extraction output, logs) are never committed.
