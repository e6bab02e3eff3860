# pair datasheet

pair is the matched pfet_01v8 input pair planned for the op-amp of txdac8's gain trim. M1 (gate
ga, drain da) and M2 (gate gb, drain db) share the source s. Each device is four units of two
fingers of W 4 um and L 2 um, so W 32 um and L 2 um. The units lie in two rows in cc order,
`BABA` over `ABAB`, with one dummy finger at each row end, inside an n+ guard ring in one n-well
on b. You draw it with

    target/release/eisen-loom prim pair --dev pfet_01v8 --units 4 --w 4 --l 2 --pattern cc --dummies 1 --ring n

which writes pair.spice, .gds and .lef into build/pair/. The guide Guard rings, matched pairs and
ratioed mirrors (doc/matched.md), sections Patterns and Dummies and rings, tells you how the
patterns, dummies and rings are drawn.

| port | connects to | layer | place in the 26.285 x 13.91 um cell (um) |
|---|---|---|---|
| `da`, `db` | drains of M1 and M2 | met2 | tracks between the rows, da x 1.38 to 20.34, y 7.855 to 8.115, db x 6.34 to 25.305, y 7.455 to 7.715 |
| `ga`, `gb` | gates of M1 and M2 | met2 | tracks above the upper row, ga x 10.9 to 25.705, y 12.61 to 12.87, gb x 0.58 to 15.78, y 13.01 to 13.27 |
| `s` | both sources and the dummies | met2 | track between the rows, x 0.98 to 24.9, y 7.055 to 7.315 |
| `b` | the bulk, the n-well and the ring | met1 | the ring's lower side, 0.18 in from the bottom edge, x 0.18 to 26.105, y 0.18 to 0.47 |

The places are from the LEF that `make all` wrote at commit f502b7c on 2026-12-22
(build/pair/pair.lef), with x and y from the cell's lower left corner, its origin. No pin reaches
the cell edge.

Unless a line names another run, each figure is from `signoff run signoff/prims.toml -v` (SIGNOFF
PASS) and `make bench CORNER=tt`, `CORNER=ss` and `CORNER=ff` at commit 5fe7aae on 2026-12-21, on
the extracted netlist with parasitics "rc".

## Sizing

The offset fixture sizing/pfet_01v8_offset.tsv holds sigma of Vsg at 5 uA for seven sizes, and
the guide Mismatch of nfet_01v8 at the unit current source (doc/sizing.md), section Offset of a
pfet_01v8 pair, tells you how it is measured. At W/L 16 its fitted A of the pair's offset is
7.95 mV*um, so a pair of 32 x 2 um devices is predicted at 7.95 / sqrt(64) = 0.994 mV
(`target/release/eisen-loom sizing pair --dev pfet_01v8 --units 4 --w 4 --l 2`), half the 2 mV
row.

## Layout

| figure | value |
|---|---|
| cell, bounding box of all layers | 26.285 x 13.91 um, 365.62 um2 |
| wiring | 103.2 fF and 287 resistors |
| DRC, KLayout deck and Magic full rules | no violation |
| LVS, Magic and netgen | 3 devices and 6 ports match, in the configured order |
| LEF | size, 6 pins, no metal outside a PIN or OBS |

Each row has its own channel tracks for da, db and s between the rows, and the two tracks of a net
meet at the side in met1. The gate tracks lie above the upper row and below the lower one and meet
at the sides too. The dummies (MD, 4 fingers of 4 um) have gate, drain and source on s and bulk
on b, so they are off.

## Rows

The bench (benches/pair_dc.sp) feeds s with an ideal 10 uA from vdd, holds ga at 0.2 V and both
drains at 0 V, and moves gb until the drains carry 5 uA each.

| row | limit | figure | margin |
|---|---|---|---|
| pair_offset, sigma of vos over 40 samples at tt | at most 2 mV | 1.282 mV | 36 % under |

| corner | sigma of vos, 40 samples (mV) | v(s) with the gates at 0.2 V (V) |
|---|---|---|
| tt | 1.28 | 1.380 |
| ss_cold | 1.28 | 1.441 |
| ss_hot | 1.29 | 1.234 |
| ff_cold | 1.28 | 1.484 |
| ff_hot | 1.29 | 1.280 |

The samples carry threshold shifts, which the gates see one for one, so sigma hardly moves with
the corner. The common source sits 1.03 to 1.28 V above the gates. With 1.62 V at ss_cold and
about 0.2 V for a real tail, the inputs of an op-amp with this pair can rise to about 0.2 V only.
When you design the bias block's op-amp, you must choose its input device and tap voltage with
this in view. That choice is open and lands with the bias and gain trim block.

## Mismatch against the prediction

| run | sigma of vos | against the prediction of 0.994 mV |
|---|---|---|
| row pair_offset, 40 samples | 1.282 mV | +29.0 %, beyond 20 % (`make sizing-check`) |
| `signoff sim signoff/prims.toml pair_dc --corner tt --samples 300`, commit 5fe7aae | 1.066 mV | +7.2 % |
| the same on the schematic (`--schematic`) | 1.081 mV | +8.8 % |

A sigma from 40 samples has a standard error of about 11 % (1 / sqrt(78)), so the 40 samples sit
(1.282 - 1.066) / (0.113 x 1.066) = 1.8 standard errors above the 300, and the miss is the draw of
those seeds. It stays listed as `miss:sizing:pair_offset` in signoff/pending.

## Crossings

At the eight crossing corners (`make crossings`, commit 5fe7aae, 2026-12-21) sigma over 40 samples
lies from 1.27 to 1.29 mV. No crossing misses a row. The guide Crossing corners of the primitives
(doc/crossings.md), section mirror_1to4 and pair, holds every figure.
