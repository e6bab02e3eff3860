# Mismatch of nfet_01v8 at the unit current source

The sizing of the unit current source needs the current mismatch of one `sky130_fd_pr__nfet_01v8`
where M1 of the unit works, at Vds = 0.3 V under the cascode, source and bulk at 0, 4.0 uA, tt and
27 C. `measure_mismatch.sh` measures sigma(Id)/Id of seven sizes there (nf=1, mult=1) and writes
the fixture `nfet_01v8_mismatch.tsv`, which `target/release/eisen-loom sizing unit` reads.

The fixture's lines that start with `#` say how it was made. Then come one header line and one
tab-separated row per size.

| column | unit | meaning |
|---|---|---|
| `w_um`, `l_um` | um | drawn W and L |
| `vgs_v` | V | the Vgs of 4.0 uA with mismatch off |
| `vds_v` | V | the drain voltage, 0.3 |
| `samples` | | mismatch samples of the size |
| `mean_ua`, `sigma_ua` | uA | mean and sample standard deviation (n-1) of the current |
| `sigma_rel_pct` | % | 100 sigma / mean |

The sizing refuses a fixture with fewer than 4 sizes, fewer than 200 samples in a size, a
`sigma_rel_pct` that disagrees with `sigma_ua / mean_ua`, or a value outside its column's range
(W and L above 0 and at most 100 um, voltages at most 5 V, samples at most a million, currents at
most 10 mA, `sigma_rel_pct` at most 100).

## How it is measured

The script writes three decks into a fresh temporary run folder, which it keeps.

| deck | mismatch | what it does |
|---|---|---|
| `solve.sp` | off | sweeps Vgs from 0.2 to 1.2 V in 1 mV steps, and `meas ... find v(g) when i(vd)=-4.0e-6` interpolates the Vgs of 4.0 uA for each size |
| `check.sp` | off | runs one device of each size at that Vgs, each must carry 4.0 uA within 0.1 % |
| `mc.sp` | on | runs 250 instances of every size, each with its own drain source, all in one ngspice run with `.option seed=1` |

Every X instance draws its own `AGAUSS` term in the kit's subcircuit, so the 250 currents of a size
are 250 samples. The model header is the one that signoff sim writes for a mismatch sample.
It includes the files of the kit's `tt` section of `libs.tech/combined/sky130.lib.spice` one by one,
with `.param MC_MM_SWITCH=1`, `MC_PR_SWITCH=0`, `corner_factor=1`, `process_mc_factor=1` and
`mismatch_factor=1` before and after them, and `.option seed=1`. The run folder's `.spiceinit` sets
`ngbehavior=hsa`, `ng_nomodcheck` and `num_threads=1`. The same seed gives the same currents.

## How you run it

From the project root, with ngspice on the path, you run

    bash sizing/measure_mismatch.sh

`$PDK_ROOT` defaults to /opt/pdk, the place where signoff also looks for the kit.

It prints one line as it starts each step (solving Vgs, checking the nominal current, the mismatch
run with its sample count, the statistics), then the coefficient A of each size as table rows for
this file, the least-squares A, and where it wrote the fixture and kept the run folder. The run of
2026-12-21 on commit 575de39 took 8 s.

The fixture is written to a temporary file. It replaces the old one only when their bytes differ,
so a rerun that gives the same figures leaves the file and its time alone, and `make` rebuilds
nothing. The last lines say which it was. The script exits
non-zero with a one-line message and leaves the old fixture in place if ngspice or `$PDK_ROOT` is
missing, ngspice reports an error, a Vgs or a current cannot be parsed, a size has other than 250
currents, the nominal current misses 4.0 uA, or a size shows no spread at all, as when mismatch is
off.

## Result

The fixture was made by `bash sizing/measure_mismatch.sh` with ngspice-45, seed 1 and 250 samples
per size, 2026-12-21, commit 2dc4b85. A rerun on 2026-12-21 on commit 575de39 wrote the same file.
A is sigma_rel_pct * sqrt(W L).

| W (um) | L (um) | W/L | Vgs (V) | sigma (uA) | sigma/I (%) | A (%*um) |
|---|---|---|---|---|---|---|
| 2   | 4 | 0.5   | 0.812356 | 0.0417309 | 1.04413  | 2.95 |
| 4   | 4 | 1     | 0.723042 | 0.0387825 | 0.970553 | 3.88 |
| 5.5 | 4 | 1.375 | 0.691163 | 0.0330163 | 0.824920 | 3.87 |
| 8   | 4 | 2     | 0.660951 | 0.0354361 | 0.886151 | 5.01 |
| 3   | 6 | 0.5   | 0.801312 | 0.0267152 | 0.668030 | 2.83 |
| 6   | 6 | 1     | 0.711890 | 0.0240665 | 0.601461 | 3.61 |
| 4   | 8 | 0.5   | 0.792832 | 0.0186531 | 0.466259 | 2.64 |

With 250 samples each sigma is known to about 4.5 % (one standard error). One A through the origin
on 1/sqrt(W L), fitted by least squares to all seven sizes, is 3.39 %*um, and the rows miss it by
20 % rms and by up to 32 % (8/4).

One A does not describe these sizes, because A grows with W/L. The kit's mismatch is a threshold
shift, `sw_mm_vth0_sky130_fd_pr__nfet_01v8` = 3.356 mV*um divided by sqrt(W L), so
sigma(I)/I = (gm/Id) * sigma(Vt). At a fixed 4.0 uA a wider device sits nearer weak inversion,
with a larger gm/Id. At a fixed L, widening the device buys little. The 8/4 device has four times
the area of 2/4 and 15 % less sigma/I. Scaling W and L together at a fixed W/L follows
1/sqrt(W L) roughly, and 2/4, 3/6 and 4/8 give A = 2.95, 2.83 and 2.64 %*um.

## How the sizing uses it

`target/release/eisen-loom sizing unit` groups the sizes by W/L and averages A in each group, to 2.808 %*um at
0.5, 3.746 at 1, 3.869 at 1.375 and 5.013 at 2. It interpolates A linearly in W/L between the
groups and predicts nothing outside the measured W/L range. Each measured size is then predicted
within 6.1 % (`fit_worst_residual = 0.0608`). Of every W and L on the bounds' steps, L from 4 to
8 um in 0.5 um and W up to 8 um in 10 nm, it takes the least area whose predicted sigma meets the
unit's target of 0.7 %. That is W 3 um and L 6 um, predicted 0.662 %, where the measured 3/6 row
reads 0.668 % (`target/release/eisen-loom sizing unit`, commit 8f4476e, 2026-12-21).

The bench of the unit draws its bias from a replica of 16 units, so it reads the unit's sigma times
sqrt(1 + 1/16), 0.682 % for this size (same run). The row `iu_sigma` measured 0.682 % over 40
mismatch samples (`signoff run signoff/prims.toml`, commit 968147c, 2026-12-21). `make check` fails
if the measured and the predicted figure are more than 20 % apart. The isrc_cas datasheet holds the
comparison with its runs.

## Offset of a pfet_01v8 pair

The input pair of an op-amp needs the gate-referred mismatch of one `sky130_fd_pr__pfet_01v8`.
`measure_pair_offset.sh` diode-connects each device, gate tied to drain, with source and bulk at
1.8 V and an ideal current source pulling 5 uA out of the drain to ground, at tt and 27 C. The
figure is Vsg = 1.8 V - v(drain). It measures seven sizes (nf=1, mult=1) and writes the fixture
`pfet_01v8_offset.tsv`, whose `#` lines say how it was made, as in the nfet fixture. Then come one
header line and one tab-separated row per size.

| column | unit | meaning |
|---|---|---|
| `w_um`, `l_um` | um | drawn W and L |
| `id_ua` | uA | the drain current, 5.0 |
| `vsg_nom_v` | V | the Vsg with mismatch off |
| `samples` | | mismatch samples of the size |
| `mean_vsg_v` | V | mean Vsg of the samples |
| `sigma_vsg_mv` | mV | sample standard deviation (n-1) of Vsg |
| `sigma_pair_mv` | mV | sqrt(2) sigma_vsg_mv, the offset sigma of a pair of two such devices |

The script writes two decks into a fresh temporary run folder, which it keeps. `check.sp` runs one
device of each size with mismatch off and prints its Vsg and |Vsd|, which are equal because the
gate is tied to the drain. `mc.sp` runs 250 instances of every size, each with its own current
source, in one ngspice run with `.option seed=1` and `MC_MM_SWITCH=1`. The model header, the
`.spiceinit`, the tool checks and the run folder come from `kit.sh`, which both scripts source, and
the same seed gives the same file.

### How you run it

From the project root, with ngspice on the path, you run

    bash sizing/measure_pair_offset.sh

It prints one line as it starts each step, the nominal Vsg and |Vsd| of each size, then the
coefficient A = sigma_vsg_mv * sqrt(W L) of each size as table rows for this file, the
least-squares A, and where it wrote the fixture and kept the run folder. It exits non-zero with a
one-line message and leaves the old fixture in place if ngspice or `$PDK_ROOT` is missing, ngspice
reports an error, a Vsg or |Vsd| cannot be parsed, a size has other than 250 values, a nominal
drain lies outside the rails, or a size shows no spread.

### Result

The run of 2026-12-21 on commit 3b6c1ef with ngspice-45 took 19 s, and a rerun wrote the same file.

| W (um) | L (um) | Vsg nominal (V) | sigma Vsg (mV) | sigma pair (mV) | A (mV*um) |
|---|---|---|---|---|---|
| 4  | 1 | 1.17465 | 3.23878  | 4.58032 | 6.48 |
| 8  | 1 | 1.12584 | 2.18041  | 3.08357 | 6.17 |
| 16 | 1 | 1.07810 | 1.34567  | 1.90306 | 5.38 |
| 8  | 2 | 1.20915 | 1.53608  | 2.17235 | 6.14 |
| 16 | 2 | 1.14941 | 1.14564  | 1.62017 | 6.48 |
| 32 | 2 | 1.10004 | 0.733388 | 1.03717 | 5.87 |
| 16 | 4 | 1.22102 | 0.771102 | 1.09050 | 6.17 |

One A through the origin on 1/sqrt(W L), fitted by least squares to all seven sizes, is
6.225 mV*um.

The nominal Vsg lies between 1.08 and 1.22 V, above the 0.6 to 1.0 V you may expect, because the
kit's `vth0` of this device is about -1.06 V at these lengths. The kit's mismatch of the device is a
threshold shift alone, `sw_mm_vth0_sky130_fd_pr__pfet_01v8` = 5.856 mV*um divided by sqrt(W L),
and a diode-connected device at a fixed current passes it to Vsg almost one for one, so A should be
the same for every size. With 250 samples each sigma is known to about 4.5 % (one standard error),
and the rows lie from 8 % below to 11 % above 5.856 mV*um.
