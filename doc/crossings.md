# Crossing corners of the primitives

isrc_cas is the cascoded unit current source of txdac8, M1 (W 3 um, L 6 um, gate vbn) under the
cascode M2 (W 3 um, L 1 um, gate vcn), ports `out vbn vcn vss`. It is signed off at the five locked
corners of signoff/prims.limits.toml, which tie each process to one supply, temperature and rc
extreme (ss with 1.62 V and high rc, ff with 1.98 V and low rc). The crossings pair them the other
way round and add the skewed processes sf and fs, hot and cold. You run them to see how isrc_cas
behaves outside the locked set. They gate nothing, and neither `make check` nor
`signoff run signoff/prims.toml` runs them.

| corner | process | temp (C) | vdd (V) | res and cap |
|---|---|---|---|---|
| x_ff_hot_lowv | ff | 125 | 1.62 | low |
| x_ss_cold_highv | ss | -40 | 1.98 | high |
| x_ss_cold_rclow | ss | -40 | 1.62 | low |
| x_ff_hot_rchigh | ff | 125 | 1.98 | high |
| x_sf_cold | sf | -40 | 1.62 | high |
| x_sf_hot | sf | 125 | 1.62 | high |
| x_fs_cold | fs | -40 | 1.62 | low |
| x_fs_hot | fs | 125 | 1.62 | low |

The corners are in signoff/crossings.toml. signoff/prims-crossings.toml includes signoff/prims.toml
and signoff/crossings.toml and declares one more bench, isrc_margin, so it knows all thirteen corners
and the three benches.

## Running them

    make crossings

This builds the views (`make all`), then runs at each crossing

| bench | netlist | prints |
|---|---|---|
| isrc_dc | extracted, parasitics "rc" | `iu_ua`, `vbn_v`, `vcn_v`, `vx_v`, and 40 mismatch samples |
| isrc_rout | extracted, parasitics "rc" | `rout_min_mohm`, `rout_min_at_v`, `iu_0v6_ua`, `iu_1v8_ua` |
| isrc_margin | schematic (`--schematic`) | `vds1_v`, `vds2_v`, `vdsat1_v`, `vdsat2_v`, `m1_margin_v`, `m2_margin_v` |
| mirror_dc | extracted, parasitics "rc" | `ratio`, `ratio_err_pct`, `iout_ua`, `vin_v`, `vout_v`, `rout_mohm`, and 40 mismatch samples |
| pair_dc | extracted, parasitics "rc" | `vos_mv`, `ia_ua`, `ib_ua`, `vs_v`, over 40 mismatch samples |
| array_dc | extracted, parasitics "rc" | `iu_ua`, `mean_ua`, `dev_max_pct`, `vbn_v`, `i1` to `i15`, and 40 mismatch samples |
| string_dc | extracted, parasitics "c" | `step_min_rel`, `step_max_rel`, `r_total_kohm`, `r_design_kohm`, `r_err_pct`, `v_t1_mv`, `v_t16_mv`, `v_t31_mv` |
| gtrim_dc | extracted, parasitics "c" | `step_min_rel`, `step_max_pct`, `gain_0`, `gain_31`, `r_total_kohm`, `r_design_kohm`, `r_err_pct` |
| mim_ac, mim_min_ac | extracted, parasitics "c" | `c_pf`, `c_design_pf`, `c_err_pct` |

It prints a line `== BENCH at CORNER` before each run and `== exit N` after it, and writes all of
it to build/crossings.txt. signoff sim exits 1 when ngspice fails or a row of the cell is missed.
The target runs all 80, then prints a summary (signoff/crossings-summary.awk, also kept in
build/crossings-summary.txt) that counts the runs and the rows met, names every failed run and
every missed row, and fails if there is one.

| run | summary |
|---|---|
| `make crossings`, commit 1638928, 2026-12-22, 8 cores shared with other work | crossings: 48 runs in 202 s, 0 failed; 64 rows, 64 met, 0 missed |
| `make crossings`, commit 4edbe2b, 2026-12-22, 8 cores shared with other work | crossings: 80 runs in 212 s, 0 failed; 136 rows, 136 met, 0 missed |

Both runs repeated every figure of the isrc_cas, mirror, pair and array tables below to the
digits printed there.

For one bench at one corner, you run for example

    signoff sim signoff/prims-crossings.toml isrc_margin --corner x_fs_hot --schematic

which also works at the locked corners (tt, ss_cold, ss_hot, ff_cold, ff_hot).

## The margin bench

benches/isrc_margin.sp biases the unit as isrc_dc.sp does (a 16-unit self-biased replica fed
64 uA, vcn = vbn + 0.35 V) but holds out at 0.6 V, the low end of the rout row's range, where M2 is
nearest the edge of saturation. `m1_margin_v` and `m2_margin_v` are each device's Vds less its
Vdsat, both as BSIM4 computes them for the device. These device probes reach only the schematic,
since signoff renumbers the devices of the extraction, so the bench is declared in
signoff/prims-crossings.toml alone and always runs with `--schematic`. It has no row.

## Results

The crossing tables are from one run, `make crossings`, commit 2178aca, 2026-12-21, with M1 W 3 um
L 6 um and M2 W 3 um L 1 um. The rows of isrc_cas are iu_mean (3.8 to 4.2 uA) and rout (at least
20 Mohm).

### isrc_dc, extracted

| corner | iu_ua | vbn_v | vcn_v | vx_v | sigma/mean, 40 samples |
|---|---|---|---|---|---|
| x_ff_hot_lowv | 4.0008 | 0.76638 | 1.1164 | 0.4149 | 0.00561 |
| x_ss_cold_highv | 4.0002 | 0.83169 | 1.1817 | 0.37566 | 0.00814 |
| x_ss_cold_rclow | 4.0002 | 0.83169 | 1.1817 | 0.37566 | 0.00814 |
| x_ff_hot_rchigh | 4.0008 | 0.76638 | 1.1164 | 0.4149 | 0.00561 |
| x_sf_cold | 4.0003 | 0.78446 | 1.1345 | 0.37665 | 0.00823 |
| x_sf_hot | 4.0009 | 0.75663 | 1.1066 | 0.4168 | 0.00556 |
| x_fs_cold | 4.0002 | 0.84238 | 1.1924 | 0.37422 | 0.00821 |
| x_fs_hot | 4.0006 | 0.81448 | 1.1645 | 0.41407 | 0.00555 |

iu_ua is the nominal run. sigma/mean is that of `iu_ua` over the 40 mismatch samples that signoff
sim draws for this bench at every corner, as a fraction.

### isrc_rout, extracted

| corner | rout_min_mohm | rout_min_at_v | iu_0v6_ua | iu_1v8_ua |
|---|---|---|---|---|
| x_ff_hot_lowv | 53.096 | 0.6 | 3.9986 | 4.0024 |
| x_ss_cold_highv | 287.90 | 0.6 | 3.9995 | 4.0011 |
| x_ss_cold_rclow | 287.90 | 0.6 | 3.9995 | 4.0011 |
| x_ff_hot_rchigh | 53.096 | 0.6 | 3.9986 | 4.0024 |
| x_sf_cold | 291.65 | 0.6 | 3.9996 | 4.0012 |
| x_sf_hot | 50.177 | 0.6 | 3.9986 | 4.0024 |
| x_fs_cold | 290.60 | 0.6 | 3.9995 | 4.0011 |
| x_fs_hot | 50.099 | 0.6 | 3.9983 | 4.0022 |

Nominal runs. signoff sim draws no mismatch samples for this bench.

### isrc_margin, schematic, out at 0.6 V

| corner | iu_ua | vds1_v | vdsat1_v | m1_margin_v | vds2_v | vdsat2_v | m2_margin_v |
|---|---|---|---|---|---|---|---|
| x_ff_hot_lowv | 3.9986 | 0.40849 | 0.29523 | 0.11326 | 0.19115 | 0.14305 | 0.04810 |
| x_ss_cold_highv | 3.9995 | 0.37175 | 0.18466 | 0.18708 | 0.22790 | 0.08931 | 0.13859 |
| x_ss_cold_rclow | 3.9995 | 0.37175 | 0.18466 | 0.18708 | 0.22790 | 0.08931 | 0.13859 |
| x_ff_hot_rchigh | 3.9986 | 0.40849 | 0.29523 | 0.11326 | 0.19115 | 0.14305 | 0.04810 |
| x_sf_cold | 3.9996 | 0.37272 | 0.18244 | 0.19028 | 0.22693 | 0.08834 | 0.13859 |
| x_sf_hot | 3.9986 | 0.41025 | 0.29740 | 0.11285 | 0.18940 | 0.14456 | 0.04484 |
| x_fs_cold | 3.9995 | 0.37031 | 0.18332 | 0.18699 | 0.22934 | 0.08836 | 0.14098 |
| x_fs_hot | 3.9983 | 0.40761 | 0.29833 | 0.10928 | 0.19203 | 0.14476 | 0.04727 |

Nominal runs. signoff sim draws no mismatch samples for this bench.

The same bench at the locked corners, run one at a time as
`signoff sim signoff/prims-crossings.toml isrc_margin --corner tt --schematic` and the same at each
other corner of the table, commit 2178aca, 2026-12-21:

| corner | iu_ua | vds1_v | vdsat1_v | m1_margin_v | vds2_v | vdsat2_v | m2_margin_v |
|---|---|---|---|---|---|---|---|
| tt | 3.9993 | 0.38886 | 0.23091 | 0.15795 | 0.21078 | 0.11144 | 0.09935 |
| ss_cold | 3.9995 | 0.37175 | 0.18466 | 0.18708 | 0.22790 | 0.08931 | 0.13859 |
| ss_hot | 3.9983 | 0.40940 | 0.30051 | 0.10888 | 0.19025 | 0.14625 | 0.04400 |
| ff_cold | 3.9996 | 0.37131 | 0.18110 | 0.19021 | 0.22834 | 0.08736 | 0.14097 |
| ff_hot | 3.9986 | 0.40849 | 0.29523 | 0.11326 | 0.19115 | 0.14305 | 0.04810 |

## What the crossings show

No crossing misses a row of isrc_cas. The unit current is 4.0002 to 4.0009 uA against 3.8 to
4.2 uA, and the least output resistance is 50.10 Mohm against at least 20 Mohm. iu_sigma, a row
judged at tt, also stays under its 1 % at every crossing (0.555 % to 0.823 %).

The least Rout of the crossings is at x_fs_hot, 50.10 Mohm at out = 0.6 V, with x_sf_hot close at
50.18 Mohm. The least cascode margin is at x_sf_hot, where M2 keeps 44.8 mV above Vdsat with out at
0.6 V. Neither is below the locked ss_hot, which has 47.31 Mohm (`make bench CORNER=ss`, commit
2178aca, 2026-12-21) and 44.0 mV.

At the hot crossings the cascode M2 keeps 45 to 48 mV above Vdsat (Vds 0.189 to 0.192 V over a
Vdsat of 0.143 to 0.145 V), and M1 keeps 109 to 113 mV. Cold, M2 keeps 139 to 141 mV. Heat raises
both Vdsat values while vx rises by only about 37 mV, so out = 0.6 V leaves M2 less room, and Rout drops
from about 290 Mohm to about 50 Mohm.

Supply and rc corners move no figure. x_ff_hot_lowv and x_ff_hot_rchigh print the same digits
as the locked ff_hot, and x_ss_cold_highv and x_ss_cold_rclow the same as ss_cold. No node of the
benches follows vdd, and the extraction's wiring resistors and capacitors are fixed values from
Magic, not kit devices whose models the res and cap corners change. Only the sf and fs crossings
give new figures.

## mirror_1to4 and pair

The crossing tables of the mirror and the pair are from one run, `make crossings`, commit 5fe7aae,
2026-12-21, which repeated every isrc_cas figure above to the last printed digit. The rows are
mirror_ratio_error (-1 to 1 %), mirror_ratio_sigma (at most 0.5 %, judged at tt) and pair_offset
(at most 2 mV, judged at tt). The mirror_1to4 and pair datasheets describe the cells and benches.

### mirror_dc, extracted, out at vdd/2

| corner | ratio | ratio_err_pct | vin_v | vout_v | rout_mohm | sigma/mean of ratio, 40 samples |
|---|---|---|---|---|---|---|
| x_ff_hot_lowv | 4.0057 | 0.14269 | 0.76130 | 0.81 | 4.1908 | 0.00289 |
| x_ss_cold_highv | 4.0173 | 0.43128 | 0.82615 | 0.99 | 3.1106 | 0.00415 |
| x_ss_cold_rclow | 4.0026 | 0.065099 | 0.82615 | 0.81 | 3.0225 | 0.00416 |
| x_ff_hot_rchigh | 4.0159 | 0.39818 | 0.76131 | 0.99 | 4.5688 | 0.00288 |
| x_sf_cold | 4.0066 | 0.16458 | 0.77944 | 0.81 | 2.9592 | 0.00420 |
| x_sf_hot | 4.0063 | 0.15634 | 0.75154 | 0.81 | 4.2433 | 0.00286 |
| x_fs_cold | 4.0017 | 0.043012 | 0.83680 | 0.81 | 2.9730 | 0.00419 |
| x_fs_hot | 4.0028 | 0.069480 | 0.80877 | 0.81 | 4.2533 | 0.00286 |

### pair_dc, extracted, gates at 0.2 V

| corner | sigma of vos_mv, 40 samples | vs_v, mean of the samples |
|---|---|---|
| x_ff_hot_lowv | 1.29 | 1.214 |
| x_ss_cold_highv | 1.28 | 1.504 |
| x_ss_cold_rclow | 1.28 | 1.441 |
| x_ff_hot_rchigh | 1.29 | 1.280 |
| x_sf_cold | 1.28 | 1.464 |
| x_sf_hot | 1.29 | 1.258 |
| x_fs_cold | 1.27 | 1.398 |
| x_fs_hot | 1.29 | 1.191 |

No crossing misses a row of the mirror or the pair. The ratio error is largest at
x_ss_cold_highv, 0.431 %, below the locked ff_cold's 0.524 %, and follows vout - vin: out sits at
vdd/2, so the high-supply crossings hold it furthest above the diode. The mirror's sigma/mean
reaches 0.420 % at x_sf_cold against the 0.5 % that the row asks at tt, since gm/Id rises when cold.
The pair's offset sigma moves by 0.02 mV over all crossings, as the samples' threshold shifts
pass to the gates one for one. Its common source stands 1.50 V high at x_ss_cold_highv with the
gates at 0.2 V, which is the input range that the bias block's op-amp must live with (review case
M6).

## array4x4

The array's bench array_dc ran at each crossing as
`signoff sim signoff/prims-crossings.toml array_dc --corner x_ff_hot_lowv` and the same at each
other crossing, commit 743ce14, 2026-12-21, and
`make crossings` now includes it. The rows are array_deviation (at most 0.2 %) and array_iu_sigma
(at most 1.0 %, judged at tt). The array4x4 and array16x16 datasheet describes the cells and the
bench.

| corner | iu_ua of u1 | largest deviation from the mean (%) | sigma/mean of u1, 40 samples (%) |
|---|---|---|---|
| x_ff_hot_lowv | 3.9994 | 0.0141 | 0.559 |
| x_ss_cold_highv | 3.9982 | 0.0203 | 0.813 |
| x_ss_cold_rclow | 3.9982 | 0.0203 | 0.813 |
| x_ff_hot_rchigh | 3.9994 | 0.0141 | 0.559 |
| x_sf_cold | 3.9983 | 0.0206 | 0.822 |
| x_sf_hot | 3.9995 | 0.0140 | 0.553 |
| x_fs_cold | 3.9982 | 0.0204 | 0.820 |
| x_fs_hot | 3.9992 | 0.0139 | 0.553 |

No crossing misses a row of array4x4. The deviation stays at a tenth of its limit or less, and
the sigma of one unit is that of isrc_cas alone (the isrc_dc table above) at the same crossing
within 0.002 points.

## The strings and the MiM capacitors

The strings' and capacitors' benches ran in `make crossings` at commit 4edbe2b, 2026-12-22. The
rows are string_step and gtrim_string_step (at least 0.5), string_r_total and gtrim_string_r_total
(within 5 % of the design value), gtrim_gain_0, gtrim_gain_31 and gtrim_step_max, and mim_c and
mim_min_c (within 5 % of the kit's formula). The guide Resistor strings and MiM capacitors
describes the cells and benches.

| corner | string32, t31 to t0 (kohm) | string32_base234, t31 to bot (kohm) | mim (pF) | mim against the formula (%) | mim_min against the formula (%) |
|---|---|---|---|---|---|
| x_ff_hot_lowv | 55.929 | 478.10 | 1.7762 | +0.64 | +3.02 |
| x_ss_cold_highv | 65.617 | 560.92 | 2.2602 | +0.51 | +2.24 |
| x_ss_cold_rclow | 49.837 | 426.02 | 1.7762 | +0.64 | +3.02 |
| x_ff_hot_rchigh | 73.710 | 630.10 | 2.2602 | +0.51 | +2.24 |
| x_sf_cold | 67.563 | 577.56 | 2.2602 | +0.51 | +2.24 |
| x_sf_hot | 71.503 | 611.24 | 2.2602 | +0.51 | +2.24 |
| x_fs_cold | 51.310 | 438.62 | 1.7762 | +0.64 | +3.02 |
| x_fs_hot | 54.260 | 463.83 | 1.7762 | +0.64 | +3.02 |

At every crossing the extracted strings equal their design values (within 1e-9 %), every step is
the mean step, v(t0)/v(t16) is 0.9360, v(t31)/v(t16) 1.0600 and the largest step 0.400 % of
v(t16). No crossing misses a row.

The passive crossings move the string most. x_ff_hot_rchigh puts the high sheet resistance with
the ff process's narrower poly (-5.5 nm) and 125 C, and gives 2378 ohm a unit, 6 % above the
2240 ohm of the locked ss_hot and 21 % above tt. x_ss_cold_rclow gives the least, 1608 ohm. The
bias block's bound on the highest tap, iref x 265 x Ru at the high corner, should take 2378 ohm
for this unit, not ss_hot's. The capacitors follow the cap setting alone: every crossing repeats
ss_cold's or ff_cold's figures.

## txdac8_dig

Bench dig is the shortest bench of txdac8_dig. signoff/txdac8-crossings.toml includes
signoff/txdac8.toml and signoff/crossings.toml, and

    make crossings-txdac8

runs bench dig and bench otrim_dc at the eight crossing corners, each in one `signoff sim`, the
corners in parallel on `JOBS` cores, and writes build/crossings-txdac8.txt and its summary. The run of the bench of 18
codes (`make crossings-txdac8 JOBS=3`, commit 3eda389, 2026-12-22) took 123 s on 3 cores: 4 rows,
4 met, 0 missed.

| corner | code_errors | cross_min_v (V) | skew_max_ps | output_skew_max_ps | delay_max_ns |
|---|---|---|---|---|---|
| x_ff_hot_lowv | 0 | 1.592 | 47.0 | 649.8 | 1.08 |
| x_ss_cold_highv | 0 | 1.909 | 37.9 | 496.6 | 0.92 |
| x_ss_cold_rclow | 0 | 1.598 | 59.5 | 828.0 | 1.47 |
| x_ff_hot_rchigh | 0 | 1.916 | 26.4 | 470.6 | 0.80 |
| x_sf_cold | 0 | 1.584 | 49.0 | 754.5 | 1.34 |
| x_sf_hot | 0 | 1.586 | 49.7 | 734.6 | 1.23 |
| x_fs_cold | 0 | 1.602 | 42.7 | 693.0 | 1.21 |
| x_fs_hot | 0 | 1.599 | 43.5 | 756.2 | 1.25 |

Every row holds at every crossing. The least crossing, 1.584 V at x_sf_cold, is 84 mV above its
1.5 V, the largest skew is 59.5 ps against 100, and the outputs' largest spread is 828 ps against
1000. The corners at 1.62 V set the crossing, since a driver crosses a fixed part of vdd below the
top. x_ss_cold_rclow and x_ff_hot_rchigh read exactly as ss_cold and ff_hot: txdac8_dig has no
resistor or capacitor of the kit, and its wiring capacitance is extracted once, so the res and cap
setting does not reach it.

## txdac8_otrim

Bench otrim_dc is the shortest bench of txdac8_otrim. You run it alone at the crossings with

    make crossings-txdac8 TXCROSS=otrim_dc JOBS=4

The run at commit 4087976 (2026-12-22) took 30 s on 4 cores: 5 rows, 5 met, 0 missed.

| corner | code 1 (uA) | code 63 (uA) | least step over the mean | code 0 (nA) |
|---|---|---|---|---|
| x_ff_hot_lowv | 1.0489 | 65.946 | 0.99925 | 1.725 |
| x_ss_cold_highv | 0.95464 | 60.101 | 0.99904 | 0.113 |
| x_ss_cold_rclow | 0.95453 | 60.094 | 0.99904 | 0.113 |
| x_ff_hot_rchigh | 1.0491 | 65.955 | 0.99925 | 1.725 |
| x_sf_cold | 1.0242 | 64.479 | 0.99897 | 0.114 |
| x_sf_hot | 1.0338 | 64.920 | 0.99927 | 2.988 |
| x_fs_cold | 0.97028 | 61.085 | 0.99901 | 0.113 |
| x_fs_hot | 0.98640 | 62.082 | 0.99929 | 0.576 |

Code 1 is the lesser of its two figures at 1.75 and 1.8 V, which differ by at most 0.0001 uA.
Every row holds at every crossing. Code 1 stays within 0.954 to 1.049 uA against its 0.8 to
1.25 uA, code 63 at least 60.09 uA against 50, and the largest leakage, 2.99 nA at x_sf_hot, is
under a third of the 10 nA. The passive crossings move nothing: x_ss_cold_rclow reads as ss_cold
and x_ff_hot_rchigh as ff_hot, since the trim has no resistor of the kit and its current is set
by vbn, which the bench's replica holds at the unit's own current density.
