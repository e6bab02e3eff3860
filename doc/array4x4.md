# array4x4 and array16x16 datasheet

array4x4 is a 4 x 4 unary array of isrc_cas, the unit source of txdac8, in q2-walk order. It holds
15 unary segments of one unit each and one spare place, inside a ring of 20 dummy units and a p+
guard ring on vss. array16x16 is the same drawing at txdac8's size, with 255 units in 15 unary
segments of 16 and the binary bits of 8, 4, 2 and 1 units, one spare and 68 dummies around them. You
draw them with

    target/release/eisen-loom array unary --rows 4 --cols 4 --order q2-walk --cell isrc_cas
    target/release/eisen-loom array unary --rows 16 --cols 16 --order q2-walk --cell isrc_cas

which write the views into build/array4x4/ and build/array16x16/. The guide Unary current-source
arrays (doc/tiler.md), sections Placement orders and Layout, tells you how the orders, the routing
and the guard ring are drawn.

| port | connects to | layer and side |
|---|---|---|
| `u15` ... `u1` | the drains of the units of unary segment k | met2, bottom edge, y 0 to 0.5 um |
| `b3` ... `b0` (array16x16) | the drains of the units of each binary bit | met2, bottom edge, y 0 to 0.5 um |
| `vbn`, `vcn` | the gates of every unit's M1 and M2 | met2, top edge, y 38.2 to 38.7 um in array4x4, 88.28 to 88.78 um in array16x16 |
| `vss` | sources, taps, the dummies and the guard ring | met2, top edge, as vbn |

Each pin is a met2 rectangle 0.5 um high that touches its edge, 0.26 um wide (vss 0.915 um). The
table below gives its x in um from the cell's lower left corner, its origin, in array4x4 of
54.3 x 38.7 um and array16x16 of 160.62 x 88.78 um. It is read from the LEF that `make all` wrote
at commit f502b7c on 2026-12-22 (build/array4x4/array4x4.lef and build/array16x16/array16x16.lef).

| port | x in array4x4 | x in array16x16 |
|---|---|---|
| `u15` | 2.72 to 2.98 | 5.12 to 5.38 |
| `u14` | 6.32 to 6.58 | 10.22 to 10.48 |
| `u13` | 9.82 to 10.08 | 19.08 to 19.34 |
| `u12` | 10.22 to 10.48 | 27.94 to 28.2 |
| `u11` | 18.68 to 18.94 | 36.8 to 37.06 |
| `u10` | 19.08 to 19.34 | 45.66 to 45.92 |
| `u9` | 27.54 to 27.8 | 54.52 to 54.78 |
| `u8` | 27.94 to 28.2 | 63.38 to 63.64 |
| `u7` | 36.4 to 36.66 | 71.84 to 72.1 |
| `u6` | 36.8 to 37.06 | 80.7 to 80.96 |
| `u5` | 45.26 to 45.52 | 89.56 to 89.82 |
| `u4` | 45.66 to 45.92 | 98.42 to 98.68 |
| `u3` | 46.22 to 46.48 | 107.28 to 107.54 |
| `u2` | 48.22 to 48.48 | 116.14 to 116.4 |
| `u1` | 51.82 to 52.08 | 125 to 125.26 |
| `b3` | no pin | 133.86 to 134.12 |
| `b2` | no pin | 142.72 to 142.98 |
| `b1` | no pin | 143.12 to 143.38 |
| `b0` | no pin | 155.74 to 156 |
| `vbn` | 17.98 to 18.24 | 17.98 to 18.24 |
| `vcn` | 17.58 to 17.84 | 17.58 to 17.84 |
| `vss` | 27.415 to 28.33 | 80.575 to 81.49 |

You connect the outputs in the order of the guide txdac8 switch interface
(doc/txdac8-interface.md), so that `u15 ... u1 b3 ... b0` of array16x16 meet `sw18 ... sw0`.

Unless a line names another run, each figure is from `signoff run signoff/prims.toml -v` (SIGNOFF
PASS) at commit 743ce14 on 2026-12-21, on the extracted netlist with parasitics "rc".

## Layout

| figure | array4x4 | array16x16 |
|---|---|---|
| size | 54.3 x 38.7 um | 160.62 x 88.78 um |
| bounding box of all layers | 2101.4 um2 | 14260 um2 |
| wiring | 169.6 fF, 1272 resistors | 2611 fF, 6610 resistors |
| DRC, KLayout deck and Magic full rules | no violation | no violation, so no LU.2 error |
| LVS, Magic and netgen | 72 devices and 18 ports match | 648 devices and 22 ports match |
| LEF | size, 18 pins, no metal outside a PIN or OBS | size, 22 pins, no metal outside a PIN or OBS |
| `make rules`, same commit | closed p+ tap ring on vss, 0.11 to 0.155 um from the array | the same |

The device count holds the dummies. Each is an isrc_cas with every port on vss, two transistors
in series through its own inner net, so LVS compares it and does not drop it.

## Rows

benches/array_dc.sp biases the array as the unit's bench does, with vbn from a replica of 16
isrc_cas fed an ideal 64 uA and vcn = vbn + 0.35 V. It holds every output at 1.0 V, the switch
common node, and prints each unit current, their mean, the largest deviation of a unit from the
mean, and `iu_ua`, the current of u1.

| row | limit | worst figure | margin |
|---|---|---|---|
| array_deviation, largest \|I / mean - 1\| of the 15 units, no mismatch, every corner | at most 0.2 % | 0.0207 % at ff_cold | a tenth of the limit |
| array_iu_sigma, sigma/mean of u1 over 40 samples at tt | at most 1.0 % | 0.681 % | 32 % under |

| corner | mean unit current (uA) | largest deviation | unit that deviates most |
|---|---|---|---|
| tt | 3.99861 | 0.0170 % | u5 |
| ss_cold | 3.99815 | 0.0203 % | u5 |
| ss_hot | 3.99925 | 0.0138 % | u5 |
| ff_cold | 3.99817 | 0.0207 % | u5 |
| ff_hot | 3.99936 | 0.0141 % | u5 |

What is left comes from the resistance of the vss wiring. Extracted with parasitics "c", which
keeps the wiring's capacitance and drops its resistance, the same bench reads a deviation of
1.2e-10 % at tt (scratch configuration, 2026-12-21). A first drawing that took vss out through the
guard ring's 0.29 um met1 alone, to pins at the two top corners, read 0.05 to 0.07 %, the units
on the left carrying the most, and the two 2.8 um buses brought it to about a quarter (scratch
runs at tt, ss_cold and ff_hot, 2026-12-21).

The largest deviation was also worked out by hand from the 15 printed currents of the tt, ss_cold
and ff_cold runs. It agrees with `dev_max_pct` to 1e-8 and picks the same unit, u5.

## Mismatch against the prediction

The sizing predicts 0.682 % for one unit under a replica of 16
(`target/release/eisen-loom sizing unit`), and the row reads 0.681 %, -0.26 % from it
(`make sizing-check`). isrc_cas alone reads 0.682 % in its row iu_sigma. Wiring the unit into
the array moves its mismatch by nothing that 40 samples can see.

## array16x16

The 16 x 16 array has no row in signoff/prims.toml. It is signed off for DRC, LVS, extraction and
LEF. benches/array16_dc.sp, declared in signoff/prims-crossings.toml and run outside CI, holds all
19 outputs at 1.0 V and prints the deviation of each segment from its weight times the mean unit.

| corner | mean unit current (uA) | largest deviation of a segment | largest of a unary segment |
|---|---|---|---|
| tt | 3.9648 | 0.075 % (b0) | 0.049 % |
| ss_cold | 3.9580 | 0.090 % (b0) | 0.058 % |
| ss_hot | 3.9718 | 0.061 % (b0) | 0.039 % |
| ff_cold | 3.9571 | 0.092 % (b0) | 0.059 % |
| ff_hot | 3.9713 | 0.063 % (b0) | 0.040 % |

`signoff sim signoff/prims-crossings.toml array16_dc --corner tt`, and the same with each other
corner of the table, commit 743ce14, 2026-12-21, outside CI.

The mean unit current lies 0.7 to 1.1 % under the replica's 4 uA, because 1.02 mA returns through
the vss wiring to the one pin, and the sources sit about a millivolt above the bench's ground.
That is a gain error, which the gain trim takes up. The deviations between segments are what the
q2-walk order has to cancel, and they stay under 0.1 %. Taken as segment currents with the
end-point fit of the gradient study, they leave an INL of 0.016 LSB and a DNL of 0.012 LSB at tt,
and at most 0.020 and 0.015 LSB at ff_cold (a scratch calculation from the printed deviations).

## Latch-up

Every unit and dummy holds its own contacted p+ tap, so array16x16 has no LU.2 error. In a scratch
copy of its GDS with the 324 taps of the units and dummies taken out (KLayout Python, the ring
kept), Magic's DRC found 630 LU.2 errors, "N-diff distance to P-tap must be < 15.0um", from
the centre units outwards (`signoff run signoff/prims.toml --only drc` on that copy, commit
743ce14, 2026-12-21). The outer ring alone does not reach the centre.
