# Unary current-source arrays

The tiler draws the unit sources of a segmented current-steering DAC as one cell. The active array
holds ROWS x COLS places of isrc_cas. A ring of dummy units surrounds it, and a p+ guard ring on vss
surrounds all of it. The places hold the 2^b - 1 units of a b-bit DAC and one spare place. The top
four bits switch 15 equal unary segments, and each lower bit switches a binary segment of its own
weight.

You draw the two arrays of the library with the first two lines below and compare the placement
orders with the third. Each array unary command writes SPICE, GDS and LEF into the folder you give
with `--out` (default build/NAME), all three or none.

    target/release/eisen-loom array unary --rows 4 --cols 4 --order q2-walk --cell isrc_cas
    target/release/eisen-loom array unary --rows 16 --cols 16 --order q2-walk --cell isrc_cas
    target/release/eisen-loom array study --rows 16 --cols 16

| array | segments | cell |
|---|---|---|
| 4 x 4 | 15 unary segments of 1 unit, 1 spare | array4x4 |
| 16 x 16 | 15 unary segments of 16 units, binary bits of 8, 4, 2 and 1 units, 1 spare | array16x16, the array of txdac8 |

## Options

| option | values | default |
|---|---|---|
| `--rows`, `--cols` | 2, 4, 8 or 16, with at least 16 places | required |
| `--order` | `row`, `abab`, `abba`, `cc`, `q2-walk` | `q2-walk` |
| `--cell` | `isrc_cas`, sized as the prim isrc command sizes it (`--mismatch`, `--sigma-pct`) | `isrc_cas` |
| `--name` | letters, digits and `_` | `arrayROWSxCOLS` |
| `--kit` | `sky130` | `sky130` |

The command prints the placement, upper row first, before it writes the views. If you give any
other value, you get a one-line error that names the argument, exit status 2, and no file.

The counts and the unit's sizing bound the array, so it needs no area bound of its own. Its largest
form, 16 x 16 of the largest unit that the sizing reaches (W 6.7 um and L 8 um at `--sigma-pct
0.47`), passed signoff's drc and lvs checks (`--only drc,lvs -j 2`) on a scratch configuration that
holds it alone, at commit de54a83 on 2026-12-22: 30,551 um2 and 5.0 MB of GDS, DRC clean in 10 s,
LVS with 648 devices and 22 ports matched in 14 s.

    target/release/eisen-loom array unary --rows 16 --cols 16 --sigma-pct 0.47 --name largest_array

## Ports

| port | what it carries | layer and side |
|---|---|---|
| `u15` ... `u1` | the output of unary segment k, which is on from code k x 2^(b-4) | met2, bottom edge |
| `b3` ... `b0` (16 x 16) | the output of each binary bit | met2, bottom edge |
| `vbn`, `vcn` | the gates of every unit's current source and cascode | met2, top edge |
| `vss` | sources, taps, dummies and guard ring | met2, top edge |

The outputs come in the order of the switch interface of txdac8 (the guide txdac8 switch interface,
first table), so that `u15 ... u1 b3 ... b0` of array16x16 meet `sw18 ... sw0`. Each pin is a met2
rectangle 0.5 um high that touches its edge, 0.26 um wide (vss 0.915 um). The outputs stand left to
right in port order. In both arrays of the library vcn, vbn and vss stand in that order from the
left at the top. The guide array4x4 and array16x16 datasheet, first tables, gives the x of every
pin of both, read from the LEF that `make all` wrote at commit f502b7c on 2026-12-22.

## Placement orders

Each order is a walk over the places and a rule that hands the walk's places to the segments in
switching order (u1 to u15, the binary bits from the top, the spare last).

| order | walk | hand-out | what it cancels |
|---|---|---|---|
| `row` | rows from the bottom, left to right | each segment's units one after another | nothing, since a unary segment of 16 is a whole row |
| `abab` | rows | one unit to each segment in turn | little, since the turn runs across rows |
| `abba` | rows | as abab, the turn reversed on every pass | first-order trends along the walk |
| `cc` | each place followed by its mirror through the centre | one after another | every linear gradient |
| `q2-walk` | groups of four places mirrored in x and in y | one after another | every linear gradient and most of a bowl |

In q2-walk each group holds one place in each quadrant, taken upper right, lower left, upper left,
lower right. So a segment that holds whole groups has its centroid at the centre in x and y, and
every linear gradient cancels inside it. Under a bowl centred on the array the four places of a
group carry the same error. The groups nearest the mean bowl go to the binary bits. The rest are
sorted by their bowl and dealt out to the 15 unary segments forwards and backwards in turn, and the
segments switch in the order that keeps the running bowl error nearest zero. In the 4 x 4 array
each segment is one place, so u1 and u2 sit opposite each other, and so do u3 and u4, as the
placement that this command prints shows.

    target/release/eisen-loom array unary --rows 4 --cols 4 --order q2-walk
      u15    u7    u5   u13
       u3   u11    u9    u1
       u2   u10   u12    u4
      u14    u6    u8 spare

The guide Gradient study of the placement orders gives the INL and DNL that each order leaves.

## Layout

The places sit at the unit's own pitch, 8.86 x 4.04 um for isrc_cas as sized. Every unit and dummy
keeps its own contacted p+ tap, so each n-diffusion lies within reach of a tap under the kit's
latch-up rule LU.2, however large you make the array.

| net | how it is routed |
|---|---|
| an output | a met1 stub from each unit's drain to its segment's met2 track over the unit's column, the tracks down to one met1 bus per segment under the array, and a met2 stub from each bus across the ring to the pin |
| vbn, vcn | met1 rails along each row over the units' gate pads, fed through via1 by two vbn and two vcn met2 trunks in the first and last active columns, which two met1 lines join above the array |
| vss | a met2 strap over every column's vss bars, from a 2.8 um met1 bus under the array to one above it. The guard ring joins both buses at their ends, and the middle strap carries the pin |

Over each unit column there is room for 19 met2 tracks, 17 in the two end columns, which also
carry the trunks. If a column holds more segments than that, the command stops with a layout error.

A dummy is an isrc_cas whose gates and drain met1 ties to its vss bar. It stays in the netlist as
an instance with every port on vss, and LVS compares it as drawn. The spare place is a dummy too,
and the rails of its row stop on either side of it.

The guard ring is the p+ tap ring of the ring primitive (the guide Guard rings, matched pairs and
ratioed mirrors, section Dummies and rings), 0.29 um wide and contacted all round. Its inner edge
stands 0.11 to 0.155 um outside the array's marker (`make rules` on array4x4 and array16x16, commit
743ce14, 2026-12-21). The marker is a rectangle on the kit's areaid.analog layer (81/79) with the
text `matched_array`, over the units and their routing.

## The guard-ring rule

The kit's DRC cannot tell whether the guard ring is there, since the taps in the units already meet
LU.2. So `make rules` runs the library's own rule, rules/guard_ring.py in KLayout Python, on the
written GDS of array4x4 and array16x16. For every cell that holds the marker it asks for

| what | limit |
|---|---|
| a p+ tap (tap and psdm) loop around the marker | closed, not touching the marker |
| li1 and met1 loops over it | closed |
| licon along the tap loop, mcon along the li1 loop | no stretch of a side over 1.0 um without a cut |
| the loop's inner edge | at most 2.0 um from the marker on each side |
| the labels on the ring's net | `vss` and nothing else |

A pass prints "closed p+ tap ring on vss". Each breach is a line with the words "guard ring", the
file, the cell and the place in um. A missing or unreadable file, a file with no marked cell and a
crash fail as well. `make rules-test`, which `make test` runs, draws small layouts and checks each
limit just inside and just past it, and each kind of failure.

The planted fault guard_ring_missing leaves the ring out of the tiler. The units' taps stay, so DRC
and LVS stay clean, and `make rules` must fail saying "guard ring". signoff plants it on every run
of signoff/prims.toml.
