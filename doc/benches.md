# Benches of isrc_cas

`isrc_cas` is the cascoded unit current source of the txdac8 current-steering DAC, 4 uA per unit.
M1 is the current source and M2 its cascode, both `nfet_01v8`. M1's drain and M2's source meet in
the inner net x. The two decks here bias one unit as the DAC does and measure its current and its
output resistance.

| port | connects to |
|---|---|
| `out` | drain of M2, the output |
| `vbn` | gate of M1 |
| `vcn` | gate of M2 |
| `vss` | source and bulk of M1, bulk of M2 |

The isrc_cas datasheet gives each pin's layer and place in the cell.

| deck | prints | unit | judged by the rows |
|---|---|---|---|
| `isrc_dc.sp` | `iu_ua`, the current into out | uA | `iu_mean` at every corner, `iu_sigma` over 40 mismatch samples at tt |
| | `vbn_v`, `vcn_v`, `vx_v`, the bias and the inner net x | V | none |
| `isrc_rout.sp` | `rout_min_mohm`, the least output resistance over 0.6 to 1.8 V | Mohm | `rout` at every corner |
| | `rout_min_at_v`, where it is least | V | none |
| | `iu_0v6_ua`, `iu_1v8_ua`, the current at the ends of the range | uA | none |
| `isrc_margin.sp` | `m1_margin_v`, `m2_margin_v`, Vds minus Vdsat of M1 and M2 with out at 0.6 V, and the Vds and Vdsat they come from | V | none, it runs only in `make crossings` |

Both are plain ngspice decks. They instantiate `isrc_cas` by name and hold no models and no copy of
the cell. signoff supplies the models, corner, temperature, seed and the cell's netlist, which is
the schematic or, once there is a layout, the extraction. Neither deck depends on the cell's W or L.

## Bias

vbn comes from a self-biased replica of 16 units. An ideal reference of 16 x 4 uA = 64 uA
(`IREF 0 vbn {16*iu}`) flows into 16 copies of `isrc_cas` in parallel, each with out tied to vbn,
so that each copy is a wide-swing cascode diode. The replica's M2 has the unit's vcn and current,
so the replica's x sits at the unit's x, and vbn settles where the replica's M1 has the unit's Vds.
The unit's current then follows the reference at every corner.

The replica is 16 lines `XREPn vbn vbn vcn 0 isrc_cas`, never one line with `m=16`. The 16
instances follow the cell's W and L and, on the extraction, its layout and parasitics. Each draws
its own mismatch, so the replica adds a quarter of a unit's sigma, as the DAC's bias generator
does. An `m=16` on the X line carries the current of 16 but draws one mismatch for all of them,
since the kit scales its mismatch by the device's own `mult` parameter, which `m=` does not set.

vcn is vbn + vcas, from an ideal source referred to vbn (`EVCN vcn vcs vbn 0 1`,
`VCAS vcs 0 {vcas}`). M1 and M2 are the same device type at the same current, so
vx = vbn + vcas - Vgs2 stays near vcas at every corner while the threshold moves vbn. That keeps M1
in saturation and leaves M2 room at out = 0.6 V, the low end of the range, where the output
resistance is least. A diode branch for vcn would need bias devices
of its own that do not follow the cell. The referred source needs none and models a bias generator
that tracks. The real bias generator must hold vcn - vbn near 0.35 V over the corners, and the
benches of that block judge it.

vcas is 0.35 V. You can sweep it with `--at`, as the run that kept 0.35 V for the sized cell did,
`signoff sim signoff/prims.toml isrc_rout --corner tt --at vcas=0.25,0.3,0.35`, and the same at
each other locked corner, commit 033a0f7, 2026-12-21.

| vcas (V) | rout_min_mohm at ss_hot, the worst corner | rout_min_mohm at tt |
|---|---|---|
| 0.25 | 35.3 | 107 |
| 0.30 | 47.6 | 155 |
| 0.35 | 47.3 | 170 |

At the worst corner 0.30 and 0.35 V lie within 1 % of each other, and 0.35 V gives the most at tt.

In `isrc_dc.sp` out is held at vsw = 1.0 V, the switch common node (`VSW out 0 {vsw}`), and
`iu_ua = -i(vsw) * 1e6` is the current into out.

`isrc_cas` has no supply pin, the reference is ideal and out is held or swept at fixed voltages, so
no node follows `{vdd}`. signoff wants a deck that runs at corners of different vdd to use `{vdd}`
unless the row's `reason` says that the circuit has no such supply. The rows `iu_mean` and `rout`
carry that reason.

## How you run them

You run each bench at the corners of a process with `make bench CORNER=tt`, `CORNER=ss` or
`CORNER=ff` (ss stands for ss_cold and ss_hot, ff for ff_cold and ff_hot). For each bench and
corner it calls signoff sim, for example `signoff sim signoff/prims.toml isrc_dc --corner ss_cold`. `make mc N=40` runs `isrc_dc`
over N mismatch samples at tt and compares sigma/mean with the sizing's prediction. The rows are
judged by the whole sign-off, `signoff run signoff/prims.toml`.

The figures of every corner, on the extracted cell, are in the isrc_cas datasheet.

## Output resistance

`isrc_rout.sp` sweeps out with `.dc VSW 0.5 1.9 0.01`, past both ends of the row's range. At each
point k it forms the central difference r = (V[k+1] - V[k-1]) / (I[k+1] - I[k-1]) and prints the
least r over 0.6 to 1.8 V as `rout_min_mohm`, with its voltage as `rout_min_at_v`. The end points
at 0.6 and 1.8 V have true neighbours at 0.59 and 1.81 V, so no one-sided difference is used. The
deck sets `.options reltol=1e-6 abstol=1e-15 vntol=1e-9` to keep these small differences clean.

The slope is printed as it is. A current that falls as out rises gives a negative r, which fails
the row's `min`. A current that never moves prints `rout_min_mohm = inf`, which signoff reads as no
value, so the row fails.

The range is the row's at every corner, so at ss, where vdd is 1.62 V, out is swept above vdd.

## sigma/mean is a fraction

signoff's `statistic = "sigma/mean"` is the sample standard deviation over the absolute mean, as a
fraction, so the row's `max = 0.01` is 1 %. signoff's unit check looks only at units with a prefix
and would not catch a `max = 1.0` meant as percent, which would pass 100 %. Keep `0.01`.

## Inner net x

`vx_v = v(xdut.x)` probes x, a net of the cell's top level. signoff renames the extracted netlist
to the schematic's net names, so the same probe works on the schematic and on the extraction. With
`parasitics = "rc"` net x is split into pieces named `x__*`, and one piece keeps the name `x`. On the
extracted cell `vx_v` was printed at every corner (`make bench`, commit 968147c, 2026-12-21).

Net x has no metal, since it is the uncontacted diffusion between the two gates. No label can hold
its name under a layout fault, and no bench needs it there.

## Saturation margins

`isrc_margin.sp` biases the unit as `isrc_dc.sp` does, holds out at 0.6 V and reads Vds and Vdsat
of M1 and M2 through device probes (`@m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat]`). Device probes
find only the schematic's devices, because extraction renumbers them, so the bench is declared in
signoff/prims-crossings.toml alone and runs with `--schematic`. The margins it printed are in the
isrc_cas datasheet and in doc/crossings.md.

# Benches of mirror_1to4 and pair

| deck | prints | unit | judged by the rows |
|---|---|---|---|
| `mirror_dc.sp` | `ratio`, the output current over the 4 uA input | | `mirror_ratio_sigma` over 40 mismatch samples at tt |
| | `ratio_err_pct`, ratio / 4 - 1 | % | `mirror_ratio_error` at every corner |
| | `iout_ua`, `vin_v`, `vout_v`, `rout_mohm`, the output current, both drains and the output resistance | uA, V, Mohm | none |
| `pair_dc.sp` | `vos_mv`, the input offset, v(gb) - v(ga) | mV | `pair_offset`, its sigma over 40 mismatch samples at tt |
| | `ia_ua`, `ib_ua`, `vs_v`, both drain currents and the common source | uA, V | none |

## mirror_dc

An ideal 4 uA (`IIN 0 in {iin}`) flows into in, so the one input unit of M1 works at the unit
source's 4 uA, the current of the mismatch fixture. out is held at vdd/2 through `VOUT out step
{vdd/2}` and `VSTEP step 0 0`, and `.dc VSTEP -0.01 0.01 0.01` runs three points in one plot. The
middle point gives the ratio, and the outer two give rout = 20 mV over the change of the output
current. Holding out away from in, as the circuit that the mirror feeds does, lets the ratio error
show channel-length modulation. The datasheet compares it with (vout - vin) / rout by hand.

## pair_dc

An ideal 10 uA tail (`ITAIL vdd s {itail}`) feeds s, ga sits at vcm = 0.2 V, and both drains are
held at 0 V by `VDA` and `VDB`, whose currents the loop reads. `BGB gb 0 V = {vcm} -
{gain}*(i(vda) - i(vdb))` moves gb until both drains carry 5 uA each, with a gain of 1e8 V/A, so
that the residue of the loop is under 1 uV. vos_mv is then the voltage between the two gates that
balances the pair, which is the offset of the mismatch sample. At a corner without mismatch it is
zero, and the row judges only its sigma over the samples.

# Benches of the unary arrays

| deck | cell | prints | unit | judged by the rows |
|---|---|---|---|---|
| `array_dc.sp` | array4x4 | `dev_max_pct`, the largest \|I / mean - 1\| of the 15 unit currents | % | `array_deviation` at every corner |
| | | `iu_ua`, the current of u1 | uA | `array_iu_sigma` over 40 mismatch samples at tt |
| | | `mean_ua`, `i1` ... `i15`, `vbn_v` | uA, V | none |
| `array16_dc.sp` | array16x16 | `per_unit_ua`, the total over 255; `d_u15` ... `d_b0`, each segment's deviation from its weight times that; `dev_max_pct`, the largest | uA, % | none, it runs only from signoff/prims-crossings.toml, outside CI |

Both bias the array as `isrc_dc.sp` biases one unit: vbn from a self-biased replica of 16 isrc_cas
fed an ideal 64 uA, and vcn = vbn + 0.35 V from a source referred to vbn. Every output is held at
1.0 V, the switch common node, by a source of its own, whose current the deck reads. The largest
deviation is picked with an `if` over the segments in the `.control` block, so that it is a
magnitude whichever way a segment strays.

You run array16_dc with

    signoff sim signoff/prims-crossings.toml array16_dc --corner tt

It took about 30 s a corner on the extracted 16 x 16 array with parasitics "rc" (commit 743ce14,
2026-12-21). The array4x4 and
array16x16 datasheet holds the figures of both.

# Cost of the CI benches

Each txdac8 bench has an allowance of CPU-minutes, counted over all its corners, samples and
fault runs, so that .ci/run ends within 60 minutes on 2 cores. The table gives what each bench of
CI took in the run of .ci/run on a clean clone of commit 1833e4a (8 cores, empty HOME, 2026-12-22):
the sum over a bench's runs of the time from the run's deck being written to its last file, each
run one ngspice thread. Other work shared the machine during that run, so the figures are upper
bounds.

| bench | runs | CPU-minutes | allowance |
|---|---|---|---|
| dig | 5 | 3.45 | 8 with its fault |
| dig, fault dig_swap_sw0_sw1 | 5, and a build of 7 s | 3.12 | counted with dig |
| dig with its fault | 10 | 6.57 | 8 |
| dff_tran | 5 | 1.83 | none, a primitive bench |
| array_dc | 45 | 0.56 | none |
| isrc_dc | 45 | 0.37 | none |
| pair_dc | 40 | 0.30 | none |
| mirror_dc | 45 | 0.22 | none |
| isrc_short_m1, its fault | 40 | 0.20 | none |
| isrc_rout, gtrim_dc, string_dc, mim_ac, mim_min_ac, gtrim_tap_short | 5 each | 0.19 together | none |

Benches otrim_dc and otrim_step of txdac8_otrim (its datasheet, section Cost) took 1.38 and 1.18
CPU-minutes, 2.56 together against the allowance of 5 for otrim_dc, in a run of `signoff run
signoff/txdac8.toml --only spec -j 6` at commit 4087976 (2026-12-22): otrim_dc 5 runs of about
17 s, otrim_step 40 sampled runs of under 2 s. The allowances of the other txdac8 benches (bias,
seg, dc, settle, supply and sfdr) are set when each is built, from one timed warm run.

.ci/run's stage times on a clean clone of commit 43fb106, 2026-12-22, with those of commit 1833e4a,
before txdac8_otrim, in brackets:

| stage | 8 cores | 2 cores (`taskset -c 0,1`) |
|---|---|---|
| install | 1 s (2) | 2 s (2) |
| cargo-test | 32 s (24) | 70 s (70) |
| views and rules | 2 s (1) | 0 s (1) |
| signoff-prims | 57 s (61) | 149 s (150) |
| signoff-txdac8 | 149 s (103) | 380 s (211) |
| whole run | 241 s (191) | 602 s (435) |

txdac8_otrim adds its drawn checks, benches otrim_dc and otrim_step and the fault
guard_ring_missing to the stage signoff-txdac8. In the run on 2 cores its benches took 1.39 and
1.11 CPU-minutes and the fault 22 s; on 8 cores 1.61 and 1.30 CPU-minutes and 11 s, the benches
sharing the cores with bench dig.

On 2 cores bench dig took 2.81 CPU-minutes and its fault 3.05, 5.86 with its fault against the
allowance of 8, and the whole run 7.3 of its 60 minutes. Before the bench's 18 codes and its step
left to the error control, dig with its fault took about 35 CPU-minutes (main 8c5e506, the
figure of eisen-loom architecture and plan, section 5) and the whole run on 2 cores 1,579 s
(.ci/run at commit 6212d2b).
