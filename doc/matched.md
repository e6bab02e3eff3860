# Guard rings, matched pairs and ratioed mirrors

These primitives draw the matched structures of txdac8's bias chain. A pair or a mirror is a row,
or two rows, of units. A unit is two fingers of one W and L that share a drain column, so every
unit has a source on both sides, and neighbouring units share those source columns. The pattern
says which device each unit belongs to. Dummy fingers close each row end, and a guard ring on the
bulk can go around all of it.

You draw mirror_1to4, pair and ring with the lines below. Each command writes SPICE, GDS and LEF
into the folder you give with `--out` (default build/NAME), all three or none.

    target/release/eisen-loom prim mirror --dev nfet_01v8 --ratio 1:4 --pattern abba --dummies 1 --ring p
    target/release/eisen-loom prim pair --dev pfet_01v8 --units 4 --pattern cc --dummies 1 --ring n
    target/release/eisen-loom prim mos --dev pfet_01v8 --w 2 --l 0.5 --nf 2 --ring n --name ring

## Ports

| cell | ports | devices | pins |
|---|---|---|---|
| mirror, nfet_01v8 | `in out vss` | M1, the diode on in (gate and drain on in), and M2, the output (gate in, drain out), sources and bulk on vss | in and out on met2 tracks, vss on met1 along the ring's lower side, or on a met2 track without a ring |
| mirror, pfet_01v8 | `in out vdd` | as above with sources and bulk on vdd | as above, vdd in place of vss |
| pair | `da db ga gb s b` | M1 (gate ga, drain da) and M2 (gate gb, drain db) on the common source s, bulk b | da, db, ga, gb and s on met2 tracks, b as a mirror's vss |
| mos | `d g s b` | M1 | all on met1, for ring in the table below |

Drains and sources leave on met2 tracks, gates on met2 tracks where they are not tied to a drain
(a mirror's gate is tied to each input drain), and the bulk on the ring's met1, or on a met2 track
when there is no ring. You find each port's pin on the track of the upper row: in a pair in cc,
the drain and source tracks between the two rows and the gate tracks above the upper row. The
places of the pins of mirror_1to4 and pair are in their datasheets. Those of ring, a cell of
3.42 x 4.255 um, are from the LEF that `make all` wrote at commit f502b7c on 2026-12-22, in um
from its lower left corner:

| port | layer | place |
|---|---|---|
| `d` | met1 | middle, x 1.595 to 1.825, y 1.15 to 2.88 |
| `g` | met1 | above the device, x 1.205 to 2.215, y 3.235 to 3.465 |
| `s` | met1 | below the device, x 0.815 to 2.605, y 0.61 to 0.84 |
| `b` | met1 | the ring's lower side, 0.18 in from the bottom edge, x 0.18 to 3.24, y 0.18 to 0.47 |

## Patterns

You give the units of M1 and of M2 of a mirror with `--ratio M:N`, and the units of each device of
a pair with `--units`.

| pattern | rows | placement | centres M:N when |
|---|---|---|---|
| `row` | one | the device with an even count split over both ends, the other in the middle | M or N is even |
| `abab` | one | the two devices alternate as evenly as their counts allow | the alternation is symmetric, as for 1:2, 2:1, 1:4 or 3:2, never for M = N |
| `abba` | one | a half that alternates and its mirror image | M or N is even |
| `cc` | two | the lower row alternates, the upper row is the lower one turned by half a turn | M and N are both even |

A mirror must be centred, with its two centroids coinciding in x and in y. Otherwise the command
refuses the ratio and names the patterns that do centre it. A pair takes `abab` as its
interdigitated form, whose centroids lie one unit apart, and prints `centroid_offset_units`. Its
other patterns must centre. The mirror and pair commands print `placement`, upper row first, such
as `BBABB` for a 1:4 mirror in abba or `BABA/ABAB` for a pair of 4 units in cc.

## Dummies and rings

`--dummies D` puts D dummy fingers at each row end. A dummy has its gate, drain and source on the
row's source net, so it is off and LVS drops it as shorted. It stays in the netlist as MD.

`--ring p` draws a closed p+ tap ring, and `--ring n` an n+ tap ring in an n-well that covers the
ring and all inside it. The ring is the bulk's tap, so nfet_01v8 takes p and pfet_01v8 takes n. Its
tap is 0.29 um wide, contacted to li1 and met1 all round, and it stands clear of what it holds by
the kit's rules (0.31 um to diffusion, 0.25 um to poly, 0.14 um to met1). The bulk's met2 track
reaches the ring's left and right sides through via1.

Without a ring each row has a tap at both ends. The kit's latch-up rules LU.2 and LU.3 want every
diffusion within 15 um of a tap, and Magic's full rules grow that reach 14.915 um from the tap's
contacts. The compiler keeps every diffusion within 14.5 um of a contact. A row's end contacts stand
0.45 um outside its diffusion, so a row whose diffusion runs longer than 28.1 um is refused with a
message that it needs a ring.

Inside a ring the reach runs from the ring's nearest side, so long rows of wide fingers leave their
middle too far from it. Such a W is refused with the rule's name and the largest W that fits those
fingers. The largest widths below passed the drc check of signoff (the kit's KLayout deck and
Magic's full rules) in a scratch configuration on 2026-12-22 at commit 35cd588, and 0.005 um more
is refused. That run drew them under their default names. Each line now carries a `--name`, which
changes only the cell's name, so that it writes outside the folders of `make all`.

| command | largest W (um) | rule |
|---|---|---|
| `target/release/eisen-loom prim mos --w 27.57 --l 1 --nf 40 --ring p --name widest_mos` | 27.57 | LU.2 |
| `target/release/eisen-loom prim pair --dev pfet_01v8 --ring n --w 26.33 --name widest_pair` | 26.33 | LU.3 |
| `target/release/eisen-loom prim mirror --ratio 1:4 --ring p --w 26.91 --name widest_mirror` | 26.91 | LU.2 |
| `target/release/eisen-loom prim mirror --ratio 11:8 --dummies 3 --ring p --w 26.91 --l 2.565 --name widest_mirror_11to8` | 26.91 | LU.2 |

## Area bound

A long row of long fingers is legal but slow to check: DRC time grows faster than the area. The
compiler refuses a cell of prim mos, pair or mirror whose bounding box passes 20,000 um2, before it
writes anything. The refusal names `--l`, the cell's area and the bound, and the largest L that
keeps your other options within it, such as

    error: --l: L 100 um draws 121410.124 um2, past the area bound of 20000 um2 that DRC and LVS were run to; at most 16.22 um with these fingers

for `prim mos --w 10 --l 100 --nf 100 --ring p`. Where no L from the least one fits, it says so and
asks for fewer fingers or units.

The largest cells below passed signoff's drc and lvs checks (`--only drc,lvs -j 2`) on a scratch
configuration that holds the one cell, at commit de54a83 on 2026-12-22, and 0.005 um more L is
refused. DRC is the kit's KLayout deck and Magic's full rules, LVS Magic's extraction and netgen.
signoff gives these tools 90 minutes (KLayout), 60 minutes (Magic) and 20 minutes (netgen) before a
time-out. That run named the cells mos_max, pair_max and mirror_max, and the name changes nothing
else.

| command | area (um2) | GDS (MB) | DRC | LVS |
|---|---|---|---|---|
| `target/release/eisen-loom prim mos --w 10 --l 16.22 --nf 100 --ring p --name largest_mos` | 19,994 | 2.2 | clean, 51 s | 1 device and 4 ports match, 10 s |
| `target/release/eisen-loom prim pair --units 64 --pattern abba --ring p --w 4 --l 10.21 --name largest_pair` | 20,000 | 3.4 | clean, 95 s | 3 devices and 6 ports match, 34 s |
| `target/release/eisen-loom prim mirror --ratio 64:64 --pattern abba --ring p --w 3 --l 13.325 --name largest_mirror` | 20,000 | 4.2 | clean, 210 s | 3 devices and 3 ports match, 51 s |

Larger cells, run the same way and drawn by the generator of commit f502b7c, which the bound leaves
as it was, set the bound. `prim mos --w 10 --l 100 --ring p` took 64 s of DRC at 20 fingers (24,299
um2), 147 s at 30 (36,438 um2) and 346 s at 50 (60,716 um2), where Magic 8.3 revision 629 also
crashed (signal 11) extracting the one device of 50 fingers, so LVS failed. At 100 fingers, 121,410
um2, DRC ran past 20 minutes (the review of main 8c5e506).

## Sizing

You predict the mismatch of the two cells with

    target/release/eisen-loom sizing mirror --ratio 1:4 --w 3 --l 12
    target/release/eisen-loom sizing pair --dev pfet_01v8 --units 4 --w 4 --l 2

| command | predicts | from the fixture | prints |
|---|---|---|---|
| sizing mirror | sigma of the mirror's current ratio | the unit-source fixture sizing/nfet_01v8_mismatch.tsv | `predicted_ratio_sigma_pct` |
| sizing pair | sigma of the pair's offset | sizing/pfet_01v8_offset.tsv | `predicted_offset_sigma_mv` |

A mirror unit of 2 fingers of 3 x 12 um is a 6 x 12 um device. Its sigma(I)/I at 4 uA comes from
the fitted A at its W/L, and the ratio's sigma is that times sqrt(1/M + 1/N). The guide Mismatch of
nfet_01v8 at the unit current source tells you how both fixtures are measured, the second in its
section Offset of a pfet_01v8 pair.

`make sizing-check` compares both predictions with the rows of the last `signoff run`, within 20 %.
A comparison listed as `miss:sizing:NAME` in signoff/pending is printed and does not fail, and a
listed one that passes on that report does fail, so that you drop its row. `make mc N=300` compares
the same predictions with N samples and only says so when a listed one passes there.

You find the figures of the two cells in the mirror_1to4 datasheet and the pair datasheet.

## Limits

| argument | allowed |
|---|---|
| `--w`, `--l` | a finger 0.42 to 100 um wide and 0.15 to 100 um long, on the 5 nm grid |
| `--ratio`, `--units`, `--nf` | 1 to 64 units of each device, 1 to 100 fingers |
| all | a bounding box of at most 20,000 um2 |
| `--dummies` | 0 to 4 at each row end |
| `--pattern` | row, abab, abba, cc |
| `--ring` | p, n |

A gate shorter than 0.33 um gets a pad widened to hold a contact. Where a dummy's or a neighbour's
gate of another net then comes within 0.21 um (poly.2), the command stops with a layout error, as
for a pair at L = 0.15 um with dummies. Every error is one line that names the argument, with exit
status 2 and no file written.
