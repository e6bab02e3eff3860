# isrc_cas datasheet

isrc_cas is the cascoded unit current source of txdac8. The current source M1 (gate vbn, source
vss) sits under the cascode M2 (gate vcn), and the output is M2's drain. Both share one diffusion
strip, with a contacted p+ tap on vss inside the cell, so that every unit of an array carries its
own tap. You draw it with `target/release/eisen-loom prim isrc`, which writes isrc_cas.spice, .gds
and .lef into build/isrc_cas/.

| port | connects to | layer | place in the 8.86 x 4.04 um cell (um) |
|---|---|---|---|
| `out` | drain of M2 | met1 | right edge, 0.19 in, x 8.44 to 8.67, y 0.795 to 3.245 |
| `vbn` | gate of M1 | met1 | top edge, 0.07 in, x 1.36 to 7.05, y 3.74 to 3.97 |
| `vcn` | gate of M2 | met1 | bottom right, 0.07 above the bottom edge, x 7.59 to 8.24, y 0.07 to 0.30 |
| `vss` | source and bulk of M1, bulk of M2, the tap | met1 | left edge, 0.265 in, x 0.265 to 1.18, y 0.795 to 3.245 |

The places are from the LEF that `make all` wrote at commit f502b7c on 2026-12-22
(build/isrc_cas/isrc_cas.lef), with x and y from the cell's lower left corner, its origin. No pin
reaches the cell edge.

Unless a line names another run, each figure here is from `signoff run signoff/prims.toml -v`
(SIGNOFF PASS), `make bench CORNER=tt`, `CORNER=ss` and `CORNER=ff`, `target/release/eisen-loom sizing unit` and
`make sizing-check`, all at commit 2178aca on 2026-12-21, on the extracted netlist with parasitics
"rc".

## Sizes

| device | W (um) | L (um) | chosen by |
|---|---|---|---|
| M1 | 3 | 6 | the Pelgrom sizing for sigma(Iu)/Iu = 0.7 %, the least area with L from 4 to 8 um |
| M2 | 3 | 1 | M1's strip, with the 0.21 um between the gates uncontacted |

The sizing reads the mismatch fixture sizing/nfet_01v8_mismatch.tsv. At a fixed current the kit's
threshold-only mismatch gives a coefficient A that grows with W/L (2.81 %*um at W/L 0.5, 3.75 at 1,
3.87 at 1.375, 5.01 at 2), so a narrow, long M1 costs the least area, 18 um2 for a predicted
0.662 %. The guide Mismatch of nfet_01v8 at the unit current source (doc/sizing.md), section How
it is measured, tells you how the fixture is measured.

## Layout

| figure | value |
|---|---|
| cell, bounding box of all layers | 8.86 x 4.04 um, 35.794 um2 |
| wiring | 2.803 fF and 8 resistors |
| DRC, KLayout deck and Magic full rules | no violation |
| LVS, Magic and netgen | 2 devices and 4 ports match, in the configured order |
| LEF | size, 4 pins, no metal outside a PIN or OBS |

The diffusion and the tap stand 0.155 um inside the cell's left and right edges, half the drawn
0.31 um tap spacing, so copies abut at the cell's own width and height. You draw the cell
isrc_cas_2x2 with `target/release/eisen-loom prim isrc --tile 2x2`. It holds four copies at that
pitch, 17.72 x 8.08 um, is clean in both DRC decks, and LVS matches its 8 devices and 7 ports, with
out of each copy its own port (`out_ROW_COLUMN`) and vbn, vcn and vss joined by the level above.
Each copy keeps the pins of the first table at its own place, so the pins of the copy in row r
and column c lie r x 4.04 um higher and c x 8.86 um further right (its LEF from the same `make
all`).
Abutment joins no net, since every pin sits inside the cell edge, so the tiler routes every net.

`--tile` takes 1 to 18 rows and columns, which bounds the cell with the unit's sizing. Its largest
form, 18 x 18 copies of the largest unit (`--sigma-pct 0.47`) with the longest cascode that unit
allows, `target/release/eisen-loom prim isrc --tile 18x18 --sigma-pct 0.47 --l2 5.26`, covers 37,917
um2 in 4.5 MB of GDS. On a scratch configuration that holds it alone, with vbn, vcn and vss joined,
signoff's drc and lvs checks (`--only drc,lvs -j 2`) found DRC clean in 11 s and matched its 648
devices and 327 ports in 6 s (commit de54a83, 2026-12-22).

Extraction puts 91 ohm in series with M1's source, from the vss label through the source column.
At 4 uA and gm/Id near 10 /V that lowers the current by under 0.5 %. The bench's replica is the
same extracted cell, so the rows see it on both sides. In txdac8 every unit carries the same
resistance, so it moves full scale and not linearity.

## Rows

The rows are in signoff/prims.toml. The bench holds out at 1.0 V for the current and sweeps it from
0.6 to 1.8 V for the output resistance. vbn comes from a replica of 16 isrc_cas fed 64 uA, and vcn
is vbn + 0.35 V (the guide Benches of isrc_cas, doc/benches.md, section Bias).

| row | limit | worst figure | margin |
|---|---|---|---|
| iu_mean, the unit current | 3.8 to 4.2 uA at every corner | 4.0008 uA at ff_hot | 0.2 uA |
| iu_sigma, sigma/mean over 40 samples at tt | at most 1.0 % | 0.682 % | 32 % under |
| rout, the least dV/dI over 0.6 to 1.8 V | at least 20 Mohm at every corner | 47.31 Mohm at ss_hot, out at 0.6 V | 2.4 times |

| corner | Iu (uA) | vbn (V) | vcn (V) | vx (V) | sigma/mean, 40 samples | rout_min (Mohm), at 0.6 V |
|---|---|---|---|---|---|---|
| tt | 4.0004 | 0.80036 | 1.1504 | 0.39354 | 0.682 % | 169.78 |
| ss_cold | 4.0002 | 0.83169 | 1.1817 | 0.37566 | 0.814 % | 287.90 |
| ss_hot | 4.0007 | 0.80476 | 1.1548 | 0.41600 | 0.550 % | 47.31 |
| ff_cold | 4.0003 | 0.79516 | 1.1452 | 0.37524 | 0.830 % | 294.06 |
| ff_hot | 4.0008 | 0.76638 | 1.1164 | 0.41490 | 0.561 % | 53.10 |

iu_sigma is judged at tt. The cold corners read more, since gm/Id rises as the device cools, and
stay under 1 %. The output resistance is least at out = 0.6 V at every corner, where M2 comes
nearest the edge of saturation, and least when hot.

## Crossings and cascode margin

At the eight crossing corners of the guide Crossing corners of the primitives (doc/crossings.md,
`make crossings`, commit 2178aca, 2026-12-21) no row is missed. Iu is 4.0002 to 4.0009 uA, and the
least output resistance is 50.10 Mohm at x_fs_hot.

With out at 0.6 V the cascode is what runs out of room when hot. M2 keeps 45 to 48 mV of Vds above
BSIM's Vdsat at the hot crossings, 44.0 mV at ss_hot and 48.1 mV at ff_hot (`signoff sim
signoff/prims-crossings.toml isrc_margin --corner ss_hot --schematic` and the same at each corner,
commit 2178aca, 2026-12-21), and M1 keeps 109 to 113 mV. Cold, M2 keeps 139 to 141 mV. As a second
opinion, the square-law estimate 2 Id / gm of the same operating points puts Vdsat 10 to 18 % higher
than BSIM does, which leaves M2 about 30 mV at the hot corners (isrc_margin.sp with ngspice's `show`
at tt, x_sf_hot and x_fs_hot, commit 575de39, 2026-12-21). In the planning study of a unary segment
(ngspice facts for the benches, "Headroom of a unary segment") the switch common node sat at 0.71 V
or more at every corner, about 0.1 V above the 0.6 V end of the row, so the cascode keeps its
resistance at DC. During a transition the node falls with the drivers' crossing voltage, and that
budget is the drivers'.

## Sizing against mismatch simulation

| figure | value | run |
|---|---|---|
| predicted sigma(Iu)/Iu of one unit | 0.662 % | `target/release/eisen-loom sizing unit` |
| predicted for the bench, times sqrt(1 + 1/16) for the replica | 0.682 % | `target/release/eisen-loom sizing unit` |
| measured over 40 samples at tt, row iu_sigma | 0.682 % | `signoff run signoff/prims.toml` |
| difference | -0.05 %, against a limit of +/-20 % | `make sizing-check` |
| measured over 300 samples at tt | 0.635 % | `signoff sim signoff/prims.toml isrc_dc --corner tt --samples 300`, commit 033a0f7, 2026-12-21, the same devices |

The 40-sample figure agrees with the prediction far closer than its own spread, about 11 % one
sigma. The 300-sample figure is 7 % under the prediction and 0.64 times the 1 % row.

## Planted fault

isrc_short_m1 (tests/faults/isrc_short_m1.patch) draws M1 1 um long, in layout and netlist alike.
LVS still matches, and the row iu_sigma reads 3.60 % and fails, on every `signoff run`.
