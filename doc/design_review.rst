# Review table

Each finding of the plan's design review (R1 to R9) and of the second review (S1), with the test or
run that covers it, or "open" and the part it lands with. Figures name the run that made them.

## Design review

| finding | status | covered by |
|---|---|---|
| R1 operating points cannot load a code through the retiming flip-flops | open | lands with txdac8_core and bench dc (the core's gate ports driven at the rails) and the split comparison at txdac8 assembly |
| R2 the unit source was sized exactly at its 1.0 % rows | covered for isrc_cas | Pelgrom sizing in Rust (src/sizing.rs) from the measured fixture sizing/nfet_01v8_mismatch.tsv targets 0.7 %; the bench biases from a replica of 16 units. Row `iu_sigma` of signoff/prims.toml (40 samples, sigma/mean at most 0.01) read 0.682 % (`signoff run signoff/prims.toml -v`, commit 968147c, 2026-12-21; R2 asks 0.85 % or less). Outside CI, 300 samples read 0.635 %, at or below 0.8 of the row (`signoff sim signoff/prims.toml isrc_dc --corner tt --samples 300`, commit 033a0f7, 2026-12-21). The sizing predicted 0.682 % for the bench (`make sizing-check`, commit 8f4476e, 2026-12-21) |
| R3 the gain-trim string gave 6.25 % steps | open | lands with the string primitive (string32's rows) and the gain trim (spec rows gtrim_monotonic, fs_after_trim) |
| R4 the settling meter's reference value used the wrong LSB | open | lands with the settle bench and its ideal 50 ohm / 20 pF check (txdac8 assembly) |
| R5 `make bench CORNER=ff` failed | covered | the Makefile expands ss and ff to their two corners and refuses any other word in one line; tests/make_corners.rs runs `make corners` (the expansion bench uses) for ff, ss, tt, ss_hot and for xx, ff_warm, sf, an empty word and two words |
| R6 the 16 x 16 array fails the latch-up tap rule | partly: every unit has its tap | isrc_cas draws a contacted p+ tap on vss inside the cell and passes the kit's DRC (signoff/prims.toml, drc); the 16 x 16 array through DRC with zero LU errors, and the guard_ring_missing fault, land with the tiler |
| R7 a one-sided calibration loses to the brute force | open | lands with the calibration search and its brute-force check (txdac8_core, bench dc) |
| R8 wildcard pending rows would hide a regression | covered | `prims:*` was dropped in the commit where isrc_cas got its layout (033a0f7); from then on signoff/pending holds no prims row. The fault isrc_short_m1 (tests/faults/isrc_short_m1.patch, M1 drawn 1 um long) runs on every `signoff run signoff/prims.toml` and must fail the met row spec:iu_sigma; it read 3.60 % against 1 % (`signoff run signoff/prims.toml -v`, commit 968147c, and `signoff run signoff/prims.toml`, commit 8f4476e, both 2026-12-21) |
| R9 CI time was several times the 60 minutes | open, measured per stage | .ci/run prints each stage's time. A clean clone of commit 34afa48 (2026-12-21, `bash .ci/run`, empty HOME): 53 s in all on this 8-core machine (cargo test 29 s, signoff run 22 s with its fault), 153 s with `taskset -c 0,1` (cargo test 100 s, signoff run 50 s). The cost model and the budget of the txdac8 benches land with them |

## Second review of the plan (cases found by reading, nothing simulated)

| case | status | what was done |
|---|---|---|
| S1 (case 1) reversed or swapped binary bits between txdac8_dig and txdac8_core pass every binding row | held for the plan; not built yet | The plan never tabulated which sw index carries which weight. docs/txdac8-interface.md now holds the one table (sw0 to sw3 the binary bits 1, 2, 4, 8 Iu from d0 to d3; sw4 to sw18 the unary segments t1 to t15) that both cells and every bench take, and the split comparison's codes 0x01, 0x02, 0x04, 0x08 and 0x10 to 0xF0. The case stands in signoff/pending in the reasons of txdac8:spec:inl and txdac8:spec:dnl until those cells and the comparison exist. No simulation was run: neither cell is built |
