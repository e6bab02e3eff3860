# Resistor strings and MiM capacitors

These two primitives draw the passives of txdac8's bias: the res_high_po string of the gain trim
and the cap_mim_m3_1 capacitors that decouple the cascode bias. Each command writes SPICE, GDS and
LEF into the folder you give with `--out` (default build/NAME), and beside them NAME.design.spice,
the value that the generator designed for, which the benches read. All four are written, or none.

    target/release/eisen-loom prim string --dev res_high_po --taps 32 --out tests/cases/gtrim
    target/release/eisen-loom prim string --dev res_high_po --taps 32 --base 234 --out build/string32_base234
    target/release/eisen-loom prim mim --c 2p --out build/mim

The first line writes string32, whose SPICE, LEF and design values are committed under
tests/cases/gtrim (`make cases` writes them again). The second is the gain trim's string: 234
units under 32 taps. The third is a 2 pF decoupling capacitor. `make all` draws all three and the
smallest capacitor, mim_min (50 fF), into build/.

## The string

A string is a serpentine of equal units. A unit is one res_high_po strip, 0.35 um wide by default,
with a body of length L between two heads. Each head is 2.16 um of poly that holds one licon of
0.19 x 2.0 um under li1. Units stand side by side, 0.21 um apart, in rows of an odd number of
units, so that every row ends at its top and the next row starts right above that end. li1 joins
the heads of neighbouring units, and across rows. One RPM, psdm and npc cover all strips, and a
p+ ring on vss stands 0.6 um outside the RPM.

Every row has a dummy unit at each end, and the empty places of the last row are dummies too. A
dummy has both ends and its body on vss, so LVS drops it as shorted. It stays in the netlist as
XD.

The nodes are counted from the bottom. The base takes the first `--base` units, and tap k sits
`base + k` units up. A tap or bot has a met1 pad over its heads, which is its pin.

| port | what it is | layer and place |
|---|---|---|
| `t(N-1)` ... `t0` | the taps, highest first; N is `--taps` | met1 pads 2.09 um high over their heads, inside the ring |
| `bot` | the bottom of the base, only with `--base` above 0 | met1 pad over the first unit's lower head |
| `vss` | the ring, the dummies and the bodies of all units | met1, the ring's lower side |

The places in the two cells of `make all`, in um from the lower left corner, are from the LEF
that `make all` wrote at commit f502b7c on 2026-12-22. A pad is 0.65 um wide, but 0.29 um for t0
and t31 of string32 and for t14, t31 and bot of string32_base234.

| port | string32, 20.7 x 7.75 um | string32_base234, 20.7 x 52.71 um |
|---|---|---|
| `t0` | x 1.805 to 2.095 | x 9.185 to 9.835 |
| `t1` ... `t13` | t1 at x 1.905 to 2.555, each next tap 0.56 um further right | each tap 0.56 um further left than the one before, up to t13 at x 1.905 to 2.555 |
| `t14` | as t1 ... t13 | the row's end, x 1.805 to 2.095, y 43.72 to 48.33 |
| `t15` ... `t30` | as t1 ... t13, up to t30 at x 18.145 to 18.795 | t15 at x 1.905 to 2.555, each next tap 0.56 um further right, up to t30 at x 10.305 to 10.955 |
| `t31` | x 18.605 to 18.895 | x 10.765 to 11.055 |
| y of the taps | the even taps 1.25 to 3.34, the odd taps 4.41 to 6.5 | t0 to t13 even 43.75 to 45.84 and odd 40.59 to 42.68, t15 to t31 even 46.21 to 48.3 and odd 49.37 to 51.46 |
| `bot` | no pin | x 1.805 to 2.095, y 1.25 to 3.34 |
| `vss` | x 0.125 to 20.575, y 0.125 to 0.415 | x 0.125 to 20.575, y 0.125 to 0.415 |

| option | takes | default |
|---|---|---|
| `--taps` | 2 to 64, within the area bound | required |
| `--base` | 0 to 1000 units under t0, within the area bound | 0 |
| `--w` | 0.35 or 0.69 um, the kit's res_high_po_0p35 and res_high_po_0p69 | 0.35 |
| `--l` | body length, 0.51 to 100 um on the 5 nm grid, within the area bound | 1 |
| `--cols` | units a row, odd, 1 to 255 | the tapped units, N - 1, or N when that is even |
| `--name` | cell name | stringN, or stringN_baseB |

The least body length is 0.51 um, not the 0.5 um of the kit's generator. Magic takes 0.08 um of
the body into each head's contact region and wants 0.35 um of resistor left (P+ poly.1a), so a body
of 0.5 um failed DRC at both widths.

### The unit's value

The kit models a unit as both heads plus its body:

    R = 345.8312 x h / (weff + 0.1558) + rs x (1 + 0.514e-3 dT + 0.122e-5 dT^2) x (L + 0.247) / weff

with dT = T - 30 C, weff = W - 0.001 - 0.0672 x (0.69 - W) + 2e6 x polycd for W under 0.69, and the
corner's sheet resistance rs, head factor h and poly bias polycd:

| setting | rs (ohm) | h | polycd |
|---|---|---|---|
| res low | 277 | 0.875 | |
| res typical | 325 | 1.0 | |
| res high | 370 | 1.125 | |
| process ss | | | +5.5 nm |
| process ff | | | -5.5 nm |

The default unit, W 0.35 um and L 1 um, is 1958.26 ohm at tt and 27 C, of which the heads are
717.56 ohm. The command prints the unit and the whole string at tt, and NAME.design.spice gives the
same formula as `design_unit_ohm(t)` over the kit's parameters, with `design_units`, the units from
bot to the highest tap. The heads weigh in every unit alike, so ratios of units hold at every
corner.

### Results

Unless a line names another run, each figure is from `signoff run signoff/prims.toml -v` (SIGNOFF
PASS) at commit 4edbe2b on 2026-12-22, on the extracted netlists with parasitics "c". The benches
feed 1 uA into t31 with the bottom grounded: benches/string_dc.sp on string32 and
benches/gtrim_dc.sp on string32_base234. t16 of string32_base234 sits 250 units up, so v(tk) over
v(t16) is the gain of code k once R_set is 250 units.

Every figure of this guide holds for the kit's models in libs.tech/combined, which signoff loads.
The kit's other set, libs.tech/ngspice, gives other values: there res_high_po_0p35 is a model of
one fixed width with its own sheet and contact resistance, and string32 reads +8.68 % against its
design value at tt. That is a scratch run of the deck and extracted string32 that `signoff sim
signoff/prims.toml string_dc --corner tt` wrote, with section tt of
libs.tech/ngspice/sky130.lib.spice in place of signoff's models, and the design value held at
60.706 kohm, since its formula reads parameters that only libs.tech/combined defines (commit
f502b7c, 2026-12-22). The review of main 8c5e506 read +8.7 %. If
you simulate these cells outside signoff, load libs.tech/combined.

| cell | figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | row |
|---|---|---|---|---|---|---|---|
| string32 | resistance t31 to t0 (kohm) | 60.706 | 65.617 | 69.429 | 52.876 | 55.929 | |
| string32 | against the design value (%) | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | within 5 |
| string32 | least step over mean step | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | at least 0.5 |
| string32_base234 | resistance t31 to bot (kohm) | 518.94 | 560.92 | 593.50 | 452.01 | 478.10 | |
| string32_base234 | against the design value (%) | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | within 5 |
| string32_base234 | least step over mean step | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | at least 0.5 |
| string32_base234 | v(t0) / v(t16), gain of code 0 | 0.9360 | 0.9360 | 0.9360 | 0.9360 | 0.9360 | 0.9355 to 0.9365 |
| string32_base234 | v(t31) / v(t16), gain of code 31 | 1.0600 | 1.0600 | 1.0600 | 1.0600 | 1.0600 | 1.0595 to 1.0605 |
| string32_base234 | largest step over v(t16) (%) | 0.400 | 0.400 | 0.400 | 0.400 | 0.400 | at most 0.5 |

The unit is highest at ss_hot, 2240 ohm, not at ss_cold, 2117 ohm: the body's resistance rises
with temperature. At the crossing x_ff_hot_rchigh it reaches 2378 ohm (Crossing corners of the
primitives).

With "c" the extraction adds no wire resistance, so the extracted string equals its design value
to the digits printed. The wire's share is small: li1 at about 13 ohm per square joins heads over
a square or two, against 1958 ohm a unit.

Over 40 mismatch samples at tt (`signoff sim signoff/prims.toml gtrim_dc --corner tt --samples
40`, commit 11d3091, 2026-12-22) the least step over the mean step ran from 0.868 to 0.942, the
largest step from 0.420 to 0.454 % of v(t16), and v(t0)/v(t16) from 0.93457 to 0.93746 (sigma
0.00071). The kit gives a head a mismatch of 6.3 % / sqrt(weff + 0.1558) and a body
2.06 % / sqrt(weff (L + 0.247)), about 4 % of a unit at W 0.35 um and L 1 um, mostly from the heads.

At tt, string32's tap voltages match the hand calculation 1 uA x k x 1958.2566 ohm to within
0.1 % at taps 1, 16 and 31 (tests/passives.rs, with the run in tests/fixtures/string_dc_tt.txt
made by tests/fixtures/passives.sh).

| cell | bounding box | area (um2) | wiring (fF) | DRC, LVS, LEF |
|---|---|---|---|---|
| string32 | 20.7 x 7.75 um | 160.43 | 24.21 | clean; 33 devices and 33 ports match |
| string32_base234 | 20.7 x 52.71 um | 1091.1 | 160.86 | clean; 297 devices and 34 ports match |

string32_base234 holds 297 strips, 265 units and 32 dummies, at 3.7 um2 a strip with the ring.

## The MiM capacitor

`--c` takes the capacitance at tt with f or p (500f, 2p, 2pF), from 50 fF to 20 pF. The
generator draws as few square plates as it can, each side at most 30 um (the kit's generator's
largest), all the same size, in rows 1.2 um apart. A plate's capacitance is the kit's area and
perimeter formula,

    C = ca x (W + dw) x (L + dw)

with ca 2.00 fF/um2 and dw 0.15 um at the typical cap setting, 2.23 fF/um2 and 0.245 um at high,
1.78 fF/um2 and 0.055 um at low. 2 pF takes two plates of 22.21 um, 1.99988 pF at tt, 2.24885 pF at
cap high and 1.76480 pF at cap low. The command prints the plates, their side and these three
values, and NAME.design.spice gives the same formula over the kit's parameters as `design_c`.

| port | what it is | layer | place in mim, 47.02 x 22.61 um | place in mim_min, 6.25 x 5.25 um |
|---|---|---|---|---|
| `top` | the top plates (capm), first in every device line | met4 | the bar across the row, x 1.395 to 46.625, y 10.805 to 11.805 | the bar, x 1.395 to 5.855, y 2.125 to 3.125 |
| `bot` | the bottom plates, one met3 sheet 0.2 um around all plates | met3 | the left edge, x 0 to 1, the whole height | the left edge, x 0 to 1, the whole height |

The places are in um from the lower left corner, from the LEF that `make all` wrote at commit
f502b7c on 2026-12-22.

The top plates are contacted through via3 under one met4 bar, 1 um wide, across the middle of each
row, and the bars of all rows are joined at the left. The bar is narrow on purpose: Magic counts
met4 over the bottom plate's met3 as wiring capacitance (0.084 fF/um2), although the capm plate
lies between them at the top plate's potential. A met4 plate over all of capm, as the kit's
generator draws it, gave 86.6 fF of it from top to bot on 2 pF, 4.3 %. The bar leaves 10 fF. The
pin of bot is a 1 um strip of the sheet on its left side. Wire the bottom plate to the quiet
supply, vss for txdac8's bias, since it carries the larger capacitance to the substrate (18.9 fF
on 2 pF).

Each plate is one device line, `XCk top bot sky130_fd_pr__cap_mim_m3_1 W=... L=...`, repeated and
never multiplied with `m=`.

### Results

From the same signoff run as the string. The bench, benches/mim_ac.sp (mim_min_ac.sp for mim_min),
drives top with 1 V at 1 MHz and reads the capacitance from the imaginary part of the current.

| cell | figure | tt | ss_cold, ss_hot (cap high) | ff_cold, ff_hot (cap low) | row |
|---|---|---|---|---|---|
| mim | capacitance (pF) | 2.0113 | 2.2602 | 1.7762 | |
| mim | formula (pF) | 1.9999 | 2.2489 | 1.7648 | |
| mim | against the formula (%) | +0.57 | +0.51 | +0.64 | within 5 |
| mim_min | capacitance (fF) | 51.30 | 59.18 | 44.12 | |
| mim_min | against the formula (%) | +2.59 | +2.24 | +3.02 | within 5 |

| cell | bounding box | area (um2) | wiring (fF) | DRC, LVS, LEF |
|---|---|---|---|---|
| mim | 47.02 x 22.61 um | 1063.1 | 30.23 | clean; 2 devices and 2 ports match |
| mim_min | 6.25 x 5.25 um | 32.81 | 2.64 | clean; 1 device and 2 ports match |

The wiring is nearly constant, so small capacitors read high. On cells drawn with the least value
lowered to 10 fF for the run (`signoff sim` of mim_min_ac on each, 2026-12-22, the generator of
commit 4edbe2b):

| asked | tt | cap high | cap low |
|---|---|---|---|
| 10 fF | +5.39 % | +4.45 % | +6.60 % |
| 20 fF | +3.98 % | +3.36 % | +4.75 % |
| 30 fF | +3.30 % | +2.82 % | +3.90 % |
| 50 fF | +2.59 % | +2.24 % | +3.02 % |
| 100 fF | +1.84 % | +1.60 % | +2.12 % |
| 500 fF | +0.79 % | +0.70 % | +0.90 % |

So the generator takes 50 fF at least, which keeps 2 % of margin to the 5 % row at cap low.

## Sizes checked in DRC and LVS

Besides the four cells of signoff/prims.toml, these were drawn and run through DRC, LVS, extraction
and the LEF check in a scratch configuration that holds only them (2026-12-22,
commit 11d3091): all clean and matched. That run drew them under their default names. Each line
now carries a `--name`, which changes only the cell's name, so that it writes outside the folders
of `make all` and leaves the signed-off cells as they are.

| command | cell |
|---|---|
| `target/release/eisen-loom prim string --taps 2 --name size_taps2` | one unit |
| `target/release/eisen-loom prim string --taps 64 --name size_taps64` | 63 units in one row |
| `target/release/eisen-loom prim string --taps 8 --base 1000 --name size_base1000` | 1007 units in 144 rows of 7 |
| `target/release/eisen-loom prim string --taps 32 --base 234 --w 0.69 --l 0.51 --name size_wide_short` | the wide unit at its least length |
| `target/release/eisen-loom prim string --taps 32 --w 0.35 --l 0.51 --name size_narrow_short` | the narrow unit at its least length |
| `target/release/eisen-loom prim string --taps 5 --l 100 --name size_long` | the longest body |
| `target/release/eisen-loom prim string --taps 4 --base 3 --cols 1 --name size_cols1` | one unit a row |
| `target/release/eisen-loom prim string --taps 64 --base 300 --cols 255 --name size_cols255` | the widest row |
| `target/release/eisen-loom prim string --taps 33 --base 7 --name size_taps33` | an even tapped count, 33 a row |
| `target/release/eisen-loom prim mim --c 50f --name size_mim_50f` | one plate |
| `target/release/eisen-loom prim mim --c 500f --name size_mim_500f` | one plate |
| `target/release/eisen-loom prim mim --c 1.8p --name size_mim_1p8p` | one plate |
| `target/release/eisen-loom prim mim --c 1.9p --name size_mim_1p9p` | 2 plates |
| `target/release/eisen-loom prim mim --c 5p --name size_mim_5p` | 3 plates |
| `target/release/eisen-loom prim mim --c 20p --name size_mim_20p` | 12 plates |

## Area bound

A string of many long units in few columns is legal but slow to check. The compiler refuses a
string whose bounding box passes 20,000 um2, before it writes anything, on `--l`, with its area,
the bound and the largest L that keeps your taps, base and columns within it:

    error: --l: L 100 um draws 108122.282 um2, past the area bound of 20000 um2 that DRC and LVS were run to; at most 14.63 um with these units and rows

for `prim string --taps 64 --base 1000 --w 0.69 --l 100`. When even the least L of 0.51 um passes
the bound, it asks for fewer units or more of them a row. So the string of the review of main
8c5e506, `--taps 64 --base 1000 --w 0.69 --l 100 --cols 1` (547,169 um2 and 87 MB of GDS), is
refused at any L. prim mim
needs no bound of its own: 20 pF, its largest value, draws 12 plates on 10,665 um2.

These cells passed signoff's drc and lvs checks (`--only drc,lvs -j 2`) on a scratch configuration
that holds the one cell, at commit de54a83 on 2026-12-22. In the first two, 0.005 um more L or one
more unit of base is refused. That run named the cells str_max, str_c1_max and largest_mim, and the
name changes nothing else. signoff gives its tools 90 minutes (KLayout), 60 minutes (Magic) and 20
minutes (netgen) before a time-out.

| command | area (um2) | GDS (MB) | DRC | LVS |
|---|---|---|---|---|
| `target/release/eisen-loom prim string --taps 64 --base 1000 --w 0.69 --l 14.63 --name largest_string` | 20,000 | 0.97 | clean, 4 s | 1105 devices and 66 ports match, 3 s |
| `target/release/eisen-loom prim string --taps 64 --base 728 --w 0.69 --l 0.51 --cols 1 --name largest_string_column` | 19,975 | 7.1 | clean, 210 s | 2373 devices and 66 ports match, 234 s |
| `target/release/eisen-loom prim mim --c 20p --name largest_mim` | 10,665 | 0.11 | clean, 3 s | 12 devices and 2 ports match, 0.5 s |

A string of one unit a row is the slowest form at a given area: its ring runs round a column 4 mm
tall. The same string with `--base 1000`, 26,840 um2 and 9.5 MB of GDS, took 443 s of DRC and 487 s
of LVS, both clean (generator of commit f502b7c, the same run).

## The tap-short fault

tests/faults/gtrim_tap_short.patch makes the string generator short taps 15 and 16 with met1 along
the unit between them, in the layout and in the netlist alike. A short that the netlist did not
also carry could not be extracted at all, since signoff refuses a cell whose ports t15 and t16 are
one net, and a fault that makes the run fail that way catches nothing. So the patch marks a piece
of the met1 as the kit's met1 resistor, which both views then hold as a device of a fraction of an
ohm. signoff runs it on every `signoff run signoff/prims.toml`, and the row string_step must fail:
it read 5.2e-5 at ff_cold.
