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

benches/dig.sp clocks txdac8_dig at 50 MHz through 18 codes: 0x0F, 0x10, 0x2F, 0x30 and so on
up to 0xEF, each MSB nibble from 0 to 14 once with the low nibble at 15 and 0 in turn, then 0xFE,
0x41 and 0x00. Every MSB nibble appears, and every output rises and falls. The edge from 0xFE to
0x41 drops eleven unary outputs while sw0 rises, the pairing with the largest skew. Code j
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
waveforms with SIGNOFF_VDD=1.62 (commit f502b7c, the earlier bench of 32 codes, 2026-12-22).
There every code is right, the pairs cross at 1.600 V at least, and the skews are 57.4 ps between
pairs and 905.1 ps between outputs. The review of main 8c5e506 read the same 185 ps. If you
simulate the cell outside signoff, load libs.tech/combined.

The deck writes every output and clk with `wrdata` into dig.txt in its run folder. Its post step
is the compiler's `bench dig` with `--data` on that file, the supply taken from signoff's
SIGNOFF_VDD, and it prints:

| figure | what it is |
|---|---|
| code_errors | codes of the 18 whose 38 outputs, on either side of vdd/2 at their sample, differ anywhere from the table's pattern |
| cross_min_v | the least voltage at which sw and swb of a pair meet, over every pair that switches on the 17 edges after the first |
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

On the extracted netlist (`signoff sim signoff/txdac8.toml dig --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3`,
commit 3eda389, 2026-12-22):

| corner | code_errors | cross_min_v (V) | skew_max_ps | output_skew_max_ps | delay_max_ns |
|---|---|---|---|---|---|
| tt | 0 | 1.756 | 37.2 | 571.0 | 0.99 |
| ss_cold | 0 | 1.598 | 59.5 | 828.0 | 1.47 |
| ss_hot | 0 | 1.597 | 59.7 | 848.5 | 1.43 |
| ff_cold | 0 | 1.892 | 30.4 | 391.9 | 0.72 |
| ff_hot | 0 | 1.916 | 26.4 | 470.6 | 0.80 |

The crossing holds 97 mV above its 1.5 V at ss_hot, where the margin is least, the pairs' skew is
at most 59.7 ps against 100, and the outputs' at most 849 ps against 1000. The slowest output
follows its clock edge by 1.47 ns at ss_cold, of the 10 ns that the settle row allows. The falling
clock edge also reaches the outputs. With the unit switches and 50 ohm loads it takes a full-scale
output more than 0.5 LSB from its final value just after 10 ns at tt and ff, so with a clock of
50 % duty the settle row fails there. The skew is 6.5 ps above what the earlier list of 32 codes
read at ss_cold (53.0 ps), all of it on the edge from 0xFE to 0x41, which that list did not hold.

## The time step

The deck leaves the step to ngspice's error control, with `trtol=1` and a 2 ns limit
(`tran 200p 370n 0 2n`). The clock and data sources put breakpoints at every edge, and at
`trtol=1` the error control takes steps of a few picoseconds through each full-swing edge and up to
nanoseconds between them. ngspice's default `trtol=7` does not hold: it read the crossing 39 mV low
and the skew 57 ps high at ss_cold (scratch run at commit 3eda389, 2026-12-22). Without the explicit
limit ngspice would cap the step at min(tstep, span/50), 200 ps.

You compare the step with two runs outside CI:

    signoff sim signoff/txdac8-step.toml dig_quarter --corner ss_cold
    signoff sim signoff/txdac8-step.toml dig_fine --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2

dig_quarter is the same deck at a quarter of the step and limit (`tran 50p 370n 0 500p`). dig_fine
is the deck with the default error control and a fixed 12.5 ps limit (`tran 2.5p 370n 0 12.5p`), a
quarter of the 50 ps that the bench held before. A figure holds if it moves by less than a tenth of
its margin to the limit at that corner.

| corner | figure | bench dig | dig_quarter | dig_fine | largest move | a tenth of the margin |
|---|---|---|---|---|---|---|
| ss_cold | cross_min_v | 1.5975 V | 1.5978 V | 1.6001 V | 2.6 mV | 10.0 mV |
| ss_cold | skew_max_ps | 59.5 | 61.4 | 57.1 | 2.4 ps | 4.3 ps |
| ss_cold | output_skew_max_ps | 828.0 | 824.0 | 820.3 | 7.7 ps | 18.0 ps |
| ss_cold | delay_max_ns | 1.4749 | 1.4754 | 1.4721 | 2.8 ps | no limit |
| tt | cross_min_v | 1.7562 V | | 1.7601 V | 3.9 mV | 26.0 mV |
| tt | skew_max_ps | 37.2 | | 41.6 | 4.4 ps | 5.8 ps |
| ss_hot | cross_min_v | 1.5965 V | | 1.5986 V | 2.1 mV | 9.9 mV |
| ss_hot | skew_max_ps | 59.7 | | 59.1 | 0.6 ps | 4.1 ps |
| ss_hot | output_skew_max_ps | 848.5 | | 845.0 | 3.5 ps | 15.5 ps |
| ff_cold | cross_min_v | 1.8922 V | | 1.8974 V | 5.2 mV | 39.7 mV |
| ff_hot | skew_max_ps | 26.4 | | 31.2 | 4.8 ps | 6.9 ps |

The table gives, at each corner, the figures that moved most. Every figure of every corner holds,
and code_errors is 0 in every run. The runs are scratch runs of commit 3eda389 on the same
extracted netlist, 2026-12-22; dig_quarter and dig_fine ran from scratch configurations that hold
the same decks as signoff/txdac8-step.toml. The crossing reads 2 to 5 mV low, the safe side of a
least-value row. The skew reads up to 4.8 ps low at ff_hot, where it has 69 ps of margin.

At a fixed 50 ps limit (`tran 10p 370n 0 50p`, the bench's earlier step) the same codes read
1.5996 V, 58.9 ps, 819.7 ps and 1.4691 ns at ss_cold. One `signoff sim` at ss_cold took 91
CPU-seconds there against 30 with the bench's deck, the extraction included in both.

## Cost

A run of bench dig at one corner takes about half a minute of one core, extraction included
(`signoff sim signoff/txdac8.toml dig --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3`, commit
3eda389, 2026-12-22: 150 CPU-seconds for the five corners). `signoff run signoff/txdac8.toml`
runs it at the five corners, and the fault builds the compiler again in a copy and runs the row
codes at the five corners. The guide Benches of isrc_cas, section Cost of the CI benches, gives
each CI bench's CPU-minutes against its allowance and .ci/run's times on 8 and 2 cores.

## The fault

tests/faults/dig_swap_sw0_sw1.patch makes the slice of d0 drive sw1 and swb1 and the slice of d1
drive sw0 and swb0, in the layout and the netlist alike. LVS still matches, because both views come
from one description; bench dig compares the outputs with the table and must fail the row codes.
It does: 2 codes of the 18 wrong, 0xFE and 0x41, at each of the five corners
(`signoff run signoff/txdac8.toml --only faults -j 3`, commit 3eda389, 2026-12-22). The fault
fails the row codes, since the specification names it, and every dig row comes from the one bench.
