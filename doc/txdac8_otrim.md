# txdac8_otrim, the offset-trim DAC

txdac8_otrim is a 6-bit binary-weighted current DAC with a step of 1 uA. Its 63 units are biased
from the unit array's vbn and vcn, so the step tracks the full-scale current, and each bit is
switched on and off by a series nfet_01v8 switch, so an idle bit draws nothing. txdac8_output takes
two of them, one on outp and one on outn, to null the DC offset that the mixer turns into LO
feed-through. It is drawn by the compiler and signed off in signoff/txdac8.toml.

    target/release/eisen-loom dac otrim --out build/txdac8_otrim

The command writes txdac8_otrim's SPICE, GDS and LEF.

| port | what it is | layer | place in the 70.8 x 59.795 um cell (um) |
|---|---|---|---|
| `out` | the trim current, drawn from out into vss | met3 | right edge, x 70.3 to 70.8, y 3.635 to 4.235 |
| `b5` ... `b0` | bit k on at the corner's vdd, off at 0 V; bit k switches 2^k units | met2 | bottom edge, 0.26 x 0.5 um each, x from 23.18 (b5), 41.9 (b4), 51.26 (b3), 55.94 (b2), 58.28 (b1) and 59.45 (b0) |
| `vbn` | gate of the current sources, from the bias | met2 | top edge, x 23.53 to 23.79 |
| `vcn` | gate of the cascodes | met2 | top edge, x 23.13 to 23.39 |
| `vss` | ground, the sources and both guard rings | met2 | top edge, x 35.665 to 36.58 |

The places are from the LEF that `make all` wrote at commit 4087976 on 2026-12-22, with x and y
from the cell's lower left corner. The pins of the top and bottom edges are 0.5 um high and reach
the edge.

## The design

| device | W (um) | L (um) | gate | per unit |
|---|---|---|---|---|
| current source | 1.2 | 8.75 | vbn | one |
| cascode | 1.2 | 1 | vcn | one |
| switch, in series with the cascode's drain | 0.42 | 0.5 | bk | one finger, so bit k has 2^k fingers |

The units of bit k feed the source of its switch, s_k, and all switches share out. Every switch
finger carries one unit, so the switches of all bits run at the same current density. With a bit
off, its units pull s_k to vss and draw nothing from out.

### Choosing the unit

The unit must hold the 0x1F to 0x20 step, which has 63 units against it, to a 3-sigma error of
0.3 step (section Rows). That asks for sigma(Iu)/Iu of at most 0.3 / 3 / sqrt(63) = 1.26 %. The
unit runs at the current density of isrc_cas (W 3 um, L 6 um at 4 uA), so a quarter of its W/L
gives 1 uA at the same vbn. A narrow unit loses current to the kit's narrow-width term, so the
length that gives 1.0 uA at tt is found by simulation.

| candidate, W / L (um) | gate (um2) | tt | ss_cold | ss_hot | ff_cold | ff_hot | sigma/mean |
|---|---|---|---|---|---|---|---|
| 1 / 8, a quarter of isrc_cas's W/L | 8 | 0.876 uA | 0.825 | 0.845 | 0.911 | 0.924 | - |
| 1 / 6.93 | 6.93 | 1.003 uA | 0.938 | 0.974 | 1.037 | 1.066 | 1.18 % |
| 1.2 / 8.75, chosen | 10.5 | 1.003 uA | 0.955 | 0.970 | 1.041 | 1.048 | 0.894 % |

The currents are from `signoff sim signoff/otrim-study.toml otrim_unit --corner tt` and the same
at ss_cold, ss_hot, ff_cold and ff_hot (commit fc237d9, 2026-12-22), a unit with its switch on and out at 1.75 V, on the
extracted isrc_cas replica fed 64 uA. The sigmas are from `signoff sim signoff/otrim-study.toml
otrim_unit_mc --corner tt --samples 40` (same commit and day), eight copies of each candidate in
each of 40 samples, 320 units a candidate, read from the runs' logs with

    cat build/signoff/otrim-study.sim.otrim_unit_mc/spec/otrim_unit_mc/tt_sample_*/run.log | awk '$1 ~ /^w1p2_[0-9]+$/ && $2 == "=" {n++; s+=$3; q+=$3*$3} END {m=s/n; printf "%d units, mean %.4f uA, sigma/mean %.3f %%\n", n, m, 100*sqrt((q-n*m*m)/(n-1))/m}'

(`^w1_` in place of `^w1p2_` for the unit of W 1 um). W 1 um and L 6.93 um meets 1 uA with 6.9 um2
of gate, but its 1.18 % leaves 6 % of room under 1.26 %, which 40 samples cannot resolve. W 1.2 um
and L 8.75 um spreads 0.955 to 1.048 uA over the corners, against 0.938 to 1.066 for W 1 um, and
its 0.894 % predicts a 3-sigma step error of 3 x sqrt(63) x 0.894 % = 0.213.

The switch's L is 0.5 um, not 0.15. The same bench read the leakage of one off switch (gate at 0 V,
out at 1.8 V) as 0.066 nA at ff_hot with L 0.15 um and 0.025 nA with L 0.5 um, which for 63 units
is 4.2 against 1.6 nA of the 10 nA that code 0 may draw.

### Placement and layout

The 64 places of a 16 x 4 grid are split into 16 groups of four, each group a place and its mirror
images about the array's centre in x, y and both, so that every group cancels a linear gradient.
Bits 1 and 0 and the spare share the centre group, bit 1 on its diagonal. Bits 2 to 5 take 1, 2, 4
and 8 whole groups, each chosen from the smallest bit up as the set whose mean squared distance
from the centre is nearest that of the whole array. Every bit above bit 0 has its centroid on the
centre; bit 0 lies half a place off. This is the order `centroid`, which tests/otrim.rs prints:

```
   b4    b5    b5    b4
   b5    b5    b5    b5
   b3    b5    b5    b3
   b4    b5    b5    b4
   b5    b3    b3    b5
   b5    b4    b4    b5
   b5    b4    b4    b5
   b2    b0    b1    b2
   b2    b1 spare    b2
   b5    b4    b4    b5
   b5    b4    b4    b5
   b5    b3    b3    b5
   b4    b5    b5    b4
   b3    b5    b5    b3
   b5    b5    b5    b5
   b4    b5    b5    b4
```

The tiler (the guide Unary current-source arrays) draws the units at a pitch of 11.61 x 2.24 um
(the unit's cell), the ring of dummy units on vss around them, one met2 track a bit in each column,
the output buses below and the p+ guard ring. Below the array's ring, six met3 tracks carry s5 to
s0 to the switch strip, and a met3 bus 0.6 um wide carries out to the right edge. The switch strip is
one diffusion of 63 fingers, bit 5 on the left, whose out columns lie between the bits so that
neighbouring bits share them. It sits in a p+ ring of its own, joined to the array's ring on met1.
The gate pads lie below the strip and reach the bit pins on met2. The pitch above and the sizes
below are from the GDS and LEF that `make all` wrote at commit 4087976 (2026-12-22).

| figure | value |
|---|---|
| cell | 70.8 x 59.795 um, 4,233 um2 |
| array inside its ring | 18 x 6 places, 63 units and 45 dummies, the spare place among them |
| gate area of the 63 units | 63 x 10.5 = 662 um2 |

The cell is 5.6 times the 750 um2 that the plan's budget gives one trim (1,500 um2 for both). The
stretch row otrim_area prints it. The dummies take 45 places for 63 units, and the unit holds
10.5 um2 of gate against the 8 um2 of the budget's basis.

## Rows

Bench otrim_dc holds out at 1.75 V and again at 1.8 V, the range of outp and outn, and sweeps a
code index from 0 to 63 with `.dc`, whose bits drive b5 to b0 at 0 V or the corner's vdd. vbn and
vcn come from a replica of 16 isrc_cas fed 64 uA, with vcn = vbn + 0.35 V, as in the benches of
isrc_cas. The deck writes the 128 currents with wrdata, and the compiler's `bench otrim --data FILE`
reads them strictly and prints the figures. Bench otrim_step is the sampled row's
short deck: codes 0, 63, 31 and 32 at 1.75 V, which print the error of the 0x1F to 0x20 step. Both
decks use ngspice's KLU solver (`.option klu`), which ran the sweep 6 times faster than the
default solver and gave the same 128 currents within 1e-13 A at tt (ngspice on the deck and
netlist of a scratch `signoff sim` of otrim_dc at tt, views of commit 773de99, 2026-12-22).

| row | figure | limit | worst figure | at | margin |
|---|---|---|---|---|---|
| otrim_code1_low | code 1, the lesser of 1.75 and 1.8 V | at least 0.8 uA | 0.9545 uA | ss_cold | 0.15 uA |
| otrim_code1_high | code 1, the greater | at most 1.25 uA | 1.0491 uA | ff_hot | 0.20 uA |
| otrim_code63 | code 63, the lesser | at least 50 uA | 60.09 uA | ss_cold | 10.1 uA |
| otrim_step_min | least of the 126 steps over the mean step | at least 0.5 | 0.9989 | ff_cold | 0.50 |
| otrim_code0 | code 0, every bit off, the greater | at most 10 nA | 1.73 nA | ff_hot | 8.3 nA |
| otrim_step_mid | error of the 0x1F to 0x20 step against the mean step, mean -3 sigma and mean +3 sigma over 40 samples at tt | -0.3 to 0.3 | -0.230 and +0.193 | tt | 0.07 |
| otrim_area, stretch | bounding box | at most 750 um2 | 4,233 um2 | | missed |

The figures are from `signoff run signoff/txdac8.toml --only spec -j 6` at commit 4087976 on
2026-12-22, on the extracted netlist with parasitics "rc" (SIGNOFF PARTIAL, every otrim row met,
the rows of the blocks not built yet open). The whole `signoff run signoff/txdac8.toml -j 6` at
commit 716e236 (same views, same day) ended SIGNOFF OPEN: txdac8_otrim passed DRC, LVS, PEX and
LEF, every otrim row held with the same figures, and fault guard_ring_missing, the tiler without
its guard ring, made `make rules` report "guard ring" on txdac8_otrim.

The step tracks the array's unit current only to a few percent. Over the five corners code 63
over 63 reads 0.954 to 1.047 uA, while isrc_cas in its own bench, on the same kind of replica,
reads 4.0002 to 4.0008 uA (rows otrim_code63 and iu_mean in the run of .ci/run at commit 43fb106),
so the step moves by -4.6 % to +4.7 % against a quarter of the unit. The unit's W and L differ
from isrc_cas's, so the kit's width and length terms move it differently at each corner. The
calibration measures the trim bits of each part, so this moves only the trim's reach, which the
code-63 row holds with 10 uA of margin.

How the limits follow from the locked rows:

- The calibration leaves at most half a step of quantisation plus the step error, which must stay
  under the 1 uA residual_offset row. With an error of at most 0.3 step, a step of 1.25 uA leaves
  1.25 x (0.5 + 0.3) = 1.0 uA, the upper limit of code 1.
- Code 63 must reach 50 uA, twice the 25 uA of otrim_pos and otrim_neg, so that the mixer's offset
  and the core's raw offset both fit. 63 steps of 0.8 uA reach it, the lower limit of code 1.
- The least step over the mean step is held to 0.5, as gtrim_monotonic holds the gain trim.

### Second opinions

| figure | second opinion | agreement |
|---|---|---|
| the post step's arithmetic | tests of src/dac/otrim_bench.rs, among them a sweep of 128 currents written out by hand whose eight figures were computed by hand | exact to the printed digits |
| step_mid_rel of the post step | otrim_step's own arithmetic on the same netlist at tt: an error of 0.00048225 (`signoff sim signoff/txdac8.toml otrim_step --corner tt --samples 0`) against 1.000482 (`signoff sim signoff/txdac8.toml otrim_dc --corner tt`), both at commit fa74a6a, 2026-12-22 | equal |
| code 63 | 63 x code 1 at tt: 63 x 1.002366 = 63.149 uA against 63.110 uA | 0.06 % |
| 3 sigma of the step error | 3 x sqrt(63) x 0.894 % = 0.213 from the unit's sigma, against (0.193 + 0.230) / 2 = 0.211 | 1 % |

## Crossings

Bench otrim_dc met all five of its corner rows at the eight crossing corners (the guide Crossing
corners of the primitives, section txdac8_otrim).

## Cost

| bench | runs | CPU-minutes | allowance |
|---|---|---|---|
| otrim_dc | 5 | 1.39 | 5 with otrim_step |
| otrim_step | 40 | 1.11 | counted with otrim_dc |

The CPU-minutes are the sum over the runs of the time from a run's deck being written to its last
file, in the run of .ci/run on a clean clone of commit 43fb106 on 2 cores (`taskset -c 0,1`, empty
HOME, 2026-12-22), 2.50 together against the allowance of 5. On 8 cores the same commit's run gave
1.61 and 1.30, the benches sharing the cores with bench dig. The stage signoff-txdac8, which also
holds txdac8_otrim's drawn checks and its fault guard_ring_missing (22 s on 2 cores, 11 s on 8),
took 380 s on 2 cores and 149 s on 8, against 211 and 103 s at commit 1833e4a before
txdac8_otrim (the guide Benches of isrc_cas, section Cost of the CI benches).
