# txdac8_dig, the digital front end

txdac8_dig takes the 8-bit code on d7 to d0, decodes it, retimes it on the rising edge of clk and
drives the 19 switch pairs of txdac8_core. It is drawn by the compiler from its own logic rows (the
guide Logic cells) and signed off in signoff/txdac8.toml.

    target/release/eisen-loom dac dig --out build/txdac8_dig

The command writes txdac8_dig's SPICE, GDS and LEF, and txdac8_dig.design.spice, the stimulus and
switch loads of bench dig.

| port | what it is | layer | place in the 54.875 x 124.32 um cell (um) |
|---|---|---|---|
| `clk` | clock; each rising edge loads the code on d7 to d0 | met3 | on the clock bus, x 16.63 to 16.96, y 74.78 to 75.44 |
| `d7` ... `d0` | the code | met3 | on their buses near the left edge, see below |
| `sw18` ... `sw0` | high when segment k flows into outp | met1 | 15.47 in from the right edge, x 39.145 to 39.405, y 26.53 + 5.18 k to 30.45 + 5.18 k for swk |
| `swb18` ... `swb0` | the complements, high when segment k flows into outn | met1 | 11.595 in from the right edge, x 43.02 to 43.28, y as swk |
| `vdd`, `vss` | supply and ground | met3 | straps 1 um wide from the bottom edge to the top, vdd x 1.8 to 2.8, vss x 0.2 to 1.2 |

The places are in um from the cell's lower left corner, its origin, from the LEF that `make all`
wrote at commit f502b7c on 2026-12-22. Only vdd and vss reach the cell's edges. sw and swb are
the output stubs of each slice's driver, 0.26 um wide and 3.92 um high inside the slice's row, so
the switch row of txdac8_core reaches them 11.6 and 15.5 um inside the right edge. Each pin of d7
to d0, like clk's, is a piece 0.33 x 0.66 um of its met3 bus, with its lower left corner at:

| pin | d7 | d6 | d5 | d4 | d3 | d2 | d1 | d0 |
|---|---|---|---|---|---|---|---|---|
| x | 3.40 | 4.03 | 4.66 | 5.29 | 5.92 | 6.55 | 7.18 | 7.81 |
| y | 4.85 | 2.26 | 10.03 | 10.03 | 17.80 | 17.80 | 22.98 | 22.98 |

Which index carries which weight is the guide txdac8 switch interface: sw0 to sw3 carry d0 to d3,
and sw(3+k) carries the thermometer output t_k, high when d[7:4] >= k. That table is one table in
the compiler (src/dac/interface.rs), which the netlist, the layout and bench dig all take.

## The design

| part | what it does |
|---|---|
| predecoder, 5 rows at the front | h1 to h3 (d[7:6] >= j), their complements hb1 to hb3, l1 to l3 (d[5:4] >= j), and e0 to e3, d0 to d3 through the same two gate levels |
| 19 bit slices, one row each | two NAND2 levels of decode, a flip-flop, a driver |
| 22 met3 buses | d7 to d0, the predecoder's outputs and clk, each a vertical line that lands with a via2 on its net's track in every row that uses it |

A thermometer slice k, with k = 4a + b, computes t_k = NAND(hb_(a+1), NAND(h_a, l_b)) =
h_(a+1) or (h_a and l_b), where h_0 and l_0 are tied high and hb_4 too. A binary slice computes
NAND(vdd, NAND(e_i, vdd)), the same two gates with inputs tied, so that the data of every slice
passes four gate levels from d7 to d0 to its flip-flop.

The flip-flop is logic_dff's: one master and a slave for each of q and qb, so that both leave the
clock edge through the same gates. The driver of each pair is two NAND2, sw = NAND(qb, swbd) and
swb = NAND(q, swd), where swd and swbd are the outputs delayed by two inverters of L 0.4 um. A
rising output therefore leads, and the falling one leaves vdd only once the other is near the top,
so the pair crosses high and both switches of a segment are never off together. The driver is
drawn as two mirror images about its middle, so that both feedback wires are as long.

The drivers of the binary bits see fewer switch gates than those of the unary segments (1, 2, 4 or
8 unit switches against 16). Gates of logic_cap1 on their outputs bring them near the load of 16:
4, 3, 3 and 2 gates for bits 0 to 3, from the gate charges of bench gate_cap (a logic_cap1 gate
3.72 fF, a unit switch 0.90 fF, `signoff sim signoff/switch-study.toml gate_cap --corner tt`,
views of commit cce0f4d, 2026-12-22).

The 0.90 fF of the unit switch hold with its source at 0.7 V, where bench gate_cap and bench dig's
loads hold the common node. The guide The unit switch and the drivers' crossing voltage, section
Gate load on the drivers, gives 0.82 fF for the same switch with its source at the static common
node of a 16-unit segment, 0.954 V at tt. The higher source leaves the switch off over more of the
0 to vdd edge, where its gate takes less charge. A copy of bench gate_cap with the source at
0.9539 V and the drain at 1.749 V, as in that guide, reads 0.822 fF, and the same copy at 0.7 V
reads 0.897 fF (scratch runs of signoff sim at tt, commit f502b7c, 2026-12-22). At 0.82 fF bit
0 would take 3 gates, not 4. Which of the two loads a driver sees in txdac8 depends on the common
node of txdac8_core, which is not drawn yet.

The rows are 5.18 um high and stacked, every other one turned over, so that neighbours share a
rail. The slices sit at a pitch of 5.18 um from the bottom of the predecoder, sw0 lowest, which is
the pitch that the switch row of txdac8_core can take. The clock bus runs up the slices at one x,
so every flip-flop's clock track is the same.

From `signoff run signoff/txdac8.toml -v` (commit cce0f4d, 2026-12-22):

| figure | value |
|---|---|
| size | 54.875 x 124.32 um, 6,822 um2 |
| devices | 1,052 after LVS merges parallel fingers |
| wiring | 1,752 fF extracted |

The extraction is `parasitics = "c"`. Bench dig is a transient, and the one long net, the clock
bus, is about 100 um of met3 (some 15 ohm), which against the edges' 100 ps adds about 1 ps.

## The unit switch and the least crossing voltage

The guide The unit switch and the drivers' crossing voltage sizes the unit switch of txdac8_core
(nfet_01v8, W 1 um, L 0.15 um, one per unit current) and derives the least crossing voltage that
the drivers must hold at every corner, 1.50 V. At ss_cold, with both gates of a 16-unit pair at
1.451 V, the common node reaches the 0.6 V that isrc_cas needs. The 1.50 V leave 49 mV above that.

## Bench dig

benches/dig.sp clocks txdac8_dig at 50 MHz through the 32 codes of the switch interface: the
nibble climbs from 0 to 15 with the low nibble at 0 and 15 in turn, then falls back with the low
nibble at 5 and 10 in turn. Every MSB nibble appears, and every output rises and falls. Code j
reaches d7 to d0 at 20 j ns, 10 ns before the rising edge j that loads it, and the outputs are
sampled 0.2 ns before the next edge. Each output is loaded by its segment's unit switches (kit
nfets with `m` equal to the weight, common node at 0.7 V, drain at 1.75 V) and 10 fF of wiring,
100 um of met3 to the switch row at about 0.1 fF/um. The stimulus and loads come from the compiler
in txdac8_dig.design.spice.

Every figure of bench dig here holds for the kit's models in libs.tech/combined, which signoff
loads. With the kit's other set, libs.tech/ngspice, the slowest output comes 185 ps later at
ss_cold, 1.654 ns against 1.469 ns. That is a scratch run of the deck and extracted txdac8_dig that
`signoff sim signoff/txdac8.toml dig --corner ss_cold` wrote, with section ss of
libs.tech/ngspice/sky130.lib.spice in place of signoff's models, and the post step on its
waveforms with SIGNOFF_VDD=1.62 (commit f502b7c, 2026-12-22). There every code is right, the
pairs cross at 1.600 V at least, and the skews are 57.4 ps between pairs and 905.1 ps between
outputs. The review of main 8c5e506 for issue 24 read the same 185 ps. If you simulate the cell
outside signoff, load libs.tech/combined.

The deck writes every output and clk with `wrdata` into dig.txt in its run folder. Its post step
is the compiler's `bench dig` with `--data` on that file, the supply taken from signoff's
SIGNOFF_VDD, and it prints:

| figure | what it is |
|---|---|
| code_errors | codes of the 32 whose 38 outputs, on either side of vdd/2 at their sample, differ anywhere from the table's pattern |
| cross_min_v | the least voltage at which sw and swb of a pair meet, over every pair that switches on the 31 edges after the first |
| skew_max_ps | the largest spread, over one edge, of the instants at which the switching pairs cross, the instants at which their segments steer |
| output_skew_max_ps | the largest spread, over one edge, of the vdd/2 crossings of all 38 outputs that change, the falling output of each pair lagging its rising one by design |
| delay_max_ns | the largest delay from the clock's vdd/2 to an output's |
| cross_min_swK_v | the least crossing of pair K |

Edge 0 is left out of the timing figures, since the flip-flops start from an unknown state. A pair
that should switch and never crosses, an output that should change and never crosses vdd/2, a
file that ends before the last sample or holds a line that does not parse are errors, not passes.

| row | figure | limit | why |
|---|---|---|---|
| codes | dig.code_errors | 0 | the specification's |
| dig_crossing | dig.cross_min_v | at least 1.5 V | the least crossing derived above |
| dig_skew | dig.skew_max_ps | at most 100 ps | at the mid-scale carry 127 LSB (1.016 mA) move. Steered 100 ps early or late, they carry 0.1 pC, 0.25 % of the charge of a full-scale sample (2.04 mA for 20 ns), 52 dB under it, below the 50 dBc of the SFDR row |
| dig_output_skew | dig.output_skew_max_ps | at most 1000 ps | within 1 ns, a tenth of the 10 ns that the settle row gives, the last switch of an edge has let go |

You run the bench at one corner with

    signoff sim signoff/txdac8.toml dig --corner ss_cold

On the extracted netlist (`signoff run signoff/txdac8.toml -v`, commit cce0f4d, 2026-12-22):

| corner | code_errors | cross_min_v (V) | skew_max_ps | output_skew_max_ps | delay_max_ns |
|---|---|---|---|---|---|
| tt | 0 | 1.759 | 43.6 | 571.8 | 1.00 |
| ss_cold | 0 | 1.599 | 53.0 | 817.5 | 1.47 |
| ss_hot | 0 | 1.597 | 55.7 | 843.3 | 1.43 |
| ff_cold | 0 | 1.887 | 35.6 | 391.1 | 0.72 |
| ff_hot | 0 | 1.912 | 28.2 | 471.4 | 0.81 |

The column output_skew_max_ps was computed afterwards, by the post step of commit 00af3ad, from
the waveforms of the same runs. The crossing holds 97 mV above its 1.5 V at ss_hot, where the
margin is least, the pairs' skew is at most 55.7 ps against 100, and the outputs' at most
843 ps against 1000. The slowest output follows its clock edge by 1.47 ns at ss_cold, of
the 10 ns that the settle row allows.

## The time step

The bench steps at most 50 ps (`tran 10p 650n 0 50p`). The step was chosen against a run at a
quarter of it, bench dig_quarter (benches/dig_quarter.sp, the same deck at `tran 2.5p 650n 0 12.5p`),
at ss_cold, where the crossing margin is least:

    signoff sim signoff/txdac8-step.toml dig_quarter --corner ss_cold

| figure | 50 ps | 12.5 ps | difference |
|---|---|---|---|
| code_errors | 0 | 0 | 0 |
| cross_min_v | 1.5989 V | 1.6001 V | -1.2 mV |
| skew_max_ps | 53.0 | 52.4 | +0.6 ps |
| output_skew_max_ps | 817.5 | 818 | -0.5 ps |
| delay_max_ns | 1.4691 | 1.4721 | -3.0 ps |

The 50 ps column is the signed-off run of commit cce0f4d; the 12.5 ps run was started at commit
387444a on the same netlist, 2026-12-22, and its post step ran the compiler of commit 00af3ad.
Coarser steps do not hold: 100 ps read the skew 86.3 ps, 33 ps high, and 200 ps read the crossing
59 mV low on an earlier driver (scratch runs, review case D6). A finer step costs more than it
moves: the 12.5 ps run took 23 minutes against about 5, both on the default sparse solver.

## Cost

A run of bench dig at one corner takes about 3.5 minutes of one core with the KLU solver that the
deck asks for (`signoff sim signoff/txdac8.toml dig --corner ss_cold`, 2026-12-22), and about 7
with ngspice's default sparse solver. `signoff run signoff/txdac8.toml` runs it at the five
corners, and the fault runs the row codes at the five corners again, so CI's txdac8 stage holds ten
runs. .ci/run on a clean clone of commit 6212d2b, empty HOME, 2026-12-22:

| | 8 cores | 2 cores (`taskset -c 0,1`) |
|---|---|---|
| stage signoff-txdac8 | 503 s (rows 248 s, fault 254 s) | 1,327 s (rows 651 s, fault 676 s) |
| whole run | 610 s | 1,579 s |
| of the budget | 8.4 of 45 minutes | 22.1 of 60 minutes |

On 2 cores bench dig takes 37 % of the 60 minutes, and the whole run leaves 34 minutes for the
benches of txdac8 still to come (dc, settle, supply and sfdr) and their faults.

## The fault

tests/faults/dig_swap_sw0_sw1.patch makes the slice of d0 drive sw1 and swb1 and the slice of d1
drive sw0 and swb0, in the layout and the netlist alike. LVS still matches, because both views come
from one description; bench dig compares the outputs with the table and must fail the row codes.
In CI it does: 16 codes of the 32 wrong at each of the five corners (.ci/run on a clean clone of
commit 7bf19ed, 2026-12-22).
