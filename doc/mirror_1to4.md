# mirror_1to4 datasheet

mirror_1to4 is a 1:4 current mirror of nfet_01v8 for txdac8's bias chain. M1 is the diode on in,
one unit, and M2 the output, four units. A unit is two fingers of W 3 um and L 12 um with a shared
drain, so M1 is W 6 um and M2 W 24 um, both L 12 um. The units lie in one row in abba order,
`BBABB`, with one dummy finger at each end, inside a p+ guard ring on vss. You draw it with

    target/release/eisen-loom prim mirror --dev nfet_01v8 --ratio 1:4 --w 3 --l 12 --pattern abba --dummies 1 --ring p

which writes mirror_1to4.spice, .gds and .lef into build/mirror_1to4/. The guide Guard rings,
matched pairs and ratioed mirrors (doc/matched.md), sections Patterns and Dummies and rings, tells
you how the patterns, dummies and rings are drawn. You feed the reference current into `in` and
take four times it from `out`.

| port | connects to | layer | place in the 149.11 x 5.695 um cell (um) |
|---|---|---|---|
| `in` | drain and gate of M1, gate of M2 | met2 | a piece of track at the middle, x 74.395 to 74.715, y 1.385 to 1.645 |
| `out` | drain of M2 | met2 | track over the row, x 25.275 to 123.835, y 0.985 to 1.245 |
| `vss` | sources and bulk, the ring | met1 | the ring's lower side, 0.125 in from the bottom edge, x 0.125 to 148.985, y 0.125 to 0.415 |

The places are from the LEF that `make all` wrote at commit f502b7c on 2026-12-22
(build/mirror_1to4/mirror_1to4.lef), with x and y from the cell's lower left corner, its origin.
No pin reaches the cell edge.

Unless a line names another run, each figure is from `signoff run signoff/prims.toml -v` (SIGNOFF
PASS) and `make bench CORNER=tt`, `CORNER=ss` and `CORNER=ff` at commit 5fe7aae on 2026-12-21, on
the extracted netlist with parasitics "rc".

## Sizes and sizing

The unit works at 4 uA, the unit source's current, where the mismatch fixture
sizing/nfet_01v8_mismatch.tsv was measured. A unit of 6 x 12 um has W/L 0.5, where the fitted A is
2.81 %*um, so one unit's sigma(I)/I is 2.81 / sqrt(72) = 0.331 %. The ratio's sigma is that times
sqrt(1/1 + 1/4), 0.370 % (`target/release/eisen-loom sizing mirror --ratio 1:4 --w 3 --l 12`). A
smaller unit would leave too little margin under the 0.5 % row, which 40 samples judge to about
11 %.

## Layout

| figure | value |
|---|---|
| cell, bounding box of all layers | 149.11 x 5.695 um, 849.18 um2 |
| wiring | 68.38 fF and 442 resistors |
| DRC, KLayout deck and Magic full rules | no violation |
| LVS, Magic and netgen | 3 devices and 3 ports match, in the configured order |
| LEF | size, 3 pins, no metal outside a PIN or OBS |

The dummies (MD, W 6 um in two fingers) have gate, drain and source on vss and stay in the netlist.
The long row comes from L = 12 um. A 2:8 mirror in cc (`--ratio 2:8 --pattern cc`) puts the same
ratio in two rows of five units, each as long as this one, so at this L it shortens nothing.

## Rows

The bench (benches/mirror_dc.sp) feeds in with an ideal 4 uA and holds out at vdd/2.

| row | limit | worst figure | margin |
|---|---|---|---|
| mirror_ratio_error, ratio / 4 - 1 | -1 to 1 % at every corner | 0.524 % at ff_cold | 0.48 % |
| mirror_ratio_sigma, sigma/mean of the ratio over 40 samples at tt | at most 0.5 % | 0.348 % | 30 % under |

| corner | ratio | ratio error | Iout (uA) | vin (V) | vout (V) | rout (Mohm) | sigma/mean, 40 samples |
|---|---|---|---|---|---|---|---|
| tt | 4.0105 | 0.262 % | 16.042 | 0.79534 | 0.90 | 3.695 | 0.348 % |
| ss_cold | 4.0026 | 0.065 % | 16.010 | 0.82615 | 0.81 | 3.023 | 0.416 % |
| ss_hot | 4.0033 | 0.083 % | 16.013 | 0.79903 | 0.81 | 4.307 | 0.283 % |
| ff_cold | 4.0210 | 0.524 % | 16.084 | 0.79010 | 0.99 | 2.992 | 0.423 % |
| ff_hot | 4.0159 | 0.398 % | 16.064 | 0.76131 | 0.99 | 4.569 | 0.288 % |

The row of sigma is judged at tt. The cold corners read more, as gm/Id rises when the device
cools, and stay under 0.5 %.

## The ratio error by hand

With out above in, M2's current rises by (vout - vin) / rout over M1's. At tt on the schematic
(tests/fixtures/mirror_dc_tt_schematic.txt, from tests/fixtures/mirror_dc_tt_schematic.sh), that is
(0.9 - 0.79458) V / 3.7007 Mohm = 28.5 nA on 16.0 uA, 0.177 %, against the bench's 0.181 %. The
test `clm_error_against_a_schematic_run` in tests/matched.rs holds the two within 5 %.

On the extraction the bench reads 0.262 %. The other 0.083 % stays when out is held at in, and
vanishes when the cell is extracted with parasitics "c". It comes from the resistance of the vss
wiring (scratch runs, 2026-12-21). At ff_cold the hand figure is (0.99 - 0.7901) V / 2.9918 Mohm on
16.08 uA, 0.415 %. With the 0.083 % of wiring found at tt it comes to 0.498 %, 0.026 % under the
bench's 0.524 %.

## Mismatch against the prediction

| run | sigma/mean of the ratio | against the prediction of 0.370 % |
|---|---|---|
| row mirror_ratio_sigma, 40 samples | 0.348 % | -6.0 % (`make sizing-check`) |
| `signoff sim signoff/prims.toml mirror_dc --corner tt --samples 300`, commit 5fe7aae | 0.342 % | -7.6 % |

## Crossings

At the eight crossing corners (`make crossings`, commit 5fe7aae, 2026-12-21) the ratio error lies
from 0.043 % (x_fs_cold) to 0.431 % (x_ss_cold_highv), and sigma/mean over 40 samples from 0.286 %
to 0.420 % (x_sf_cold). No crossing misses a row. The guide Crossing corners of the primitives
(doc/crossings.md), section mirror_1to4 and pair, holds every figure.
