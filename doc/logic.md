# Logic cells

The logic primitive draws static CMOS gates and a flip-flop from nfet_01v8 and pfet_01v8 strips
on one row height, without any cell of the kit's standard-cell libraries. txdac8_dig is built
from the same rows. Each command writes SPICE, GDS and LEF into the folder you give with `--out`
(default build/logic_KIND).

    target/release/eisen-loom prim logic --kind dff --out build/logic_dff
    target/release/eisen-loom prim logic --kind nand2

| kind | ports | what it is |
|---|---|---|
| inv1, inv2, inv4 | a y vdd vss | inverter of 1, 2 or 4 fingers |
| nand2 | a b y vdd vss | two-input NAND, the nfets in series |
| nor2 | a b y vdd vss | two-input NOR, the pfets in series |
| tg | a b c cb vdd vss | transmission gate from a to b, on while c is high and cb low |
| cap1 | a vdd vss | one gate whose n and p ends sit on the rails, a capacitance on a |
| dff | d clk q qb vdd vss | rising-edge master-slave flip-flop of transmission gates |

Every pin is on met1. vss is the rail along the bottom edge (y 0 to 0.48 um) and vdd the rail
along the top edge (y 4.70 to 5.18 um), each the whole width of the cell. Every other pin is a stub
0.26 um wide from y 0.63 to 4.55 um, inside the cell, except c and cb of tg, which take its lower
and upper half. The table gives the x of each stub in um from the cell's left edge, from the LEF
that `make all` wrote at commit f502b7c on 2026-12-22.

| cell | size (um) | stubs, x (um) |
|---|---|---|
| logic_inv1 | 1.85 x 5.18 | y 0.395 to 0.655, a 0.795 to 1.055 |
| logic_inv2 | 2.65 x 5.18 | as logic_inv1 |
| logic_inv4 | 4.25 x 5.18 | as logic_inv1 |
| logic_nand2 | 2.65 x 5.18 | a 0.795 to 1.055, y 1.195 to 1.455, b 1.595 to 1.855 |
| logic_nor2 | 2.65 x 5.18 | as logic_nand2 |
| logic_tg | 1.85 x 5.18 | a 0.395 to 0.655, b 1.195 to 1.455, c and cb 0.795 to 1.055 (c y 0.63 to 2.17, cb y 2.51 to 4.55) |
| logic_cap1 | 1.85 x 5.18 | a 0.795 to 1.055 |
| logic_dff | 15.1 x 5.18 | clk 0.795 to 1.055, d 2.945 to 3.205, qb 10.295 to 10.555, q 14.445 to 14.705 |

## The row

Every cell is one row 5.18 um high. From the bottom:

| y (um) | what |
|---|---|
| 0 to 0.48 | vss rail on met1 and li1, over a p+ tap strip |
| 0.69 to 1.69 | the n strip, W 1 um |
| 1.69 to 2.99 | gate pads, npc, and the n-well edge 0.18 below the p strip |
| 2.99 to 4.49 | the p strip, W 1.5 um |
| 4.70 to 5.18 | vdd rail on met1 and li1, over an n+ tap strip in the n-well |

The taps run along both rails, so every diffusion is within 0.7 um of a tap (LU.2 and LU.3 want
15 um). They stop 0.18 um short of the cell ends, so that the n-well encloses the n tap by
0.18 um even in a cell drawn alone. The rails, implants and well reach the cell ends, so cells abut
side by side, and a row turned over shares its rail with the next.

Along the row, a gate's poly crosses both strips. A contacted column is 0.65 um of diffusion with
one licon column in the middle, and an uncontacted series node is 0.3 um. Every contacted column
and every gate carries a met1 stub 0.26 um wide that runs over both strips, and neighbouring
stubs stand 0.14 um apart (m1.2). A column on vss or vdd has no stub: li1 takes it straight to
its rail. Gates across a series node are 0.45 um apart, so their pads sit in turn 0.3 um below and
above the middle of the band, and the generator refuses any two pads nearer than poly.2.

A gate whose n and p halves take different nets, as in a transmission gate, is split in the
middle of the band, with a pad at each half. Its stubs then reach only their own half.

## Routing

The generator joins every net of two or more stubs with met2 tracks over the row. The tracks are
0.28 um wide on nine levels 0.42 um apart, between the strips' outer edges, with a via1 where a
track crosses a stub of its net. A net whose stubs share a level gets one track. A net with stubs
only in the lower half and others only in the upper half, such as a clock on split gates, gets one
track in each half, both through a stub that spans the band. The most constrained nets are placed
first. A row that needs more than nine levels at some place is refused with the net that did not
fit, and a bus on met3 that crosses the row (as in txdac8_dig) lands on its net's track with a
via2.

## The flip-flop

The flip-flop is a master latch open while clk is low and two slave latches open while it is
high, each latch a transmission gate into a node held by an inverter and a second transmission
gate. The clock is buffered inside the cell into c and cb. The slave of q takes the master's
output node, and the slave of qb its input node, so that q and qb leave the clock edge through the
same gates and reach the drivers of txdac8_dig together.

| row | figure | limit | why |
|---|---|---|---|
| dff_capture | bits of 16 that q does not hold, or qb inverted, 0.2 ns before the next edge | 0 | d changes 10 ns before each rising edge, at 50 MHz |
| dff_clk_q | delay from the rising clock to q or qb, rising or falling | 1.0 ns | a twentieth of the 20 ns period. The settle row of txdac8 wants the output within 0.5 LSB 10 ns after the edge, and the flip-flop may take a tenth of that |

Bench dff_tran (benches/dff_tran.sp) clocks logic_dff at 50 MHz through 16 data bits, q and qb
each loaded by a logic_inv1, and prints capture_errors and clk_q_ns. You run it at one corner with

    signoff sim signoff/prims.toml dff_tran --corner ss_cold

On the extracted logic_dff (`signoff sim signoff/prims.toml dff_tran --corner tt` and the same at
the other four corners, commit 50f325c, 2026-12-22):

| corner | capture_errors | clk_q_ns | rising | falling |
|---|---|---|---|---|
| tt | 0 | 0.426 | 0.426 | 0.264 |
| ss_cold | 0 | 0.633 | 0.633 | 0.390 |
| ss_hot | 0 | 0.591 | 0.591 | 0.372 |
| ff_cold | 0 | 0.324 | 0.324 | 0.197 |
| ff_hot | 0 | 0.334 | 0.334 | 0.212 |

The rising output is the slower one, at most 0.633 ns at ss_cold against the 1.0 ns of the row.

## Checks and their tests

tests/dig.rs builds each kind and checks its devices and, by a switch-level evaluation of the
netlist, the truth tables of inv1, nand2 and nor2. It also checks the refusals: vdd on the n
strip, a segment that ends on an uncontacted column, a segment with a column too many, two gate
pads at one height across a series node (while pads in turn pass), and a row of ten nets that all
cross its middle, one more than its nine levels hold (eight pass).
