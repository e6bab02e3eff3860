# isrc_cas: datasheet

The cascoded unit current source of txdac8 (architecture 2.1): current source M1 (gate vbn, source
vss) under cascode M2 (gate vcn), output at M2's drain, a contacted p+ tap on vss inside the cell.
Drawn by `eisen-loom prim isrc` (src/prim/isrc.rs on the strip primitive src/prim/mos.rs); views in
build/isrc_cas/ (isrc_cas.spice, .gds, .lef). Ports: `out vbn vcn vss`, all on met1.

Unless a line says otherwise, every figure is from `signoff run signoff/prims.toml -v` (SIGNOFF
PASS) and `make bench CORNER=tt|ss|ff`, commit 968147c, 2026-12-21, on the extracted netlist with
parasitics "rc".

## Sizes

| device | W (um) | L (um) | from |
|---|---|---|---|
| M1 | 3 | 6 | Pelgrom sizing for sigma(Iu)/Iu = 0.7 % (design-review R2), least area in L 4 to 8 um |
| M2 | 3 | 1 | shares M1's diffusion strip; the gap between the gates is the 0.21 um poly spacing, uncontacted |

The sizing (`eisen-loom sizing unit`) reads the mismatch fixture sizing/nfet_01v8_mismatch.tsv
(measured by sizing/measure_mismatch.sh: 7 sizes, 250 samples each, 4 uA, Vds 0.3 V, seed 1).
At a fixed current the kit's threshold-only mismatch gives a coefficient A that grows with W/L
(2.81 %*um at W/L 0.5, 3.75 at 1, 3.87 at 1.375, 5.01 at 2), so a narrow long M1 costs the least
area: 18 um2 for a predicted 0.662 % (sizing/README.md).

## Layout

| figure | value |
|---|---|
| cell, bounding box of all layers | 8.8 x 4.04 um, 35.552 um2 (isrc_cas.area_um2) |
| wiring capacitance | 2.803 fF (isrc_cas.wiring_fF), 8 wiring resistors |
| DRC (KLayout deck and Magic full rules) | no violation |
| LVS (Magic, netgen) | 2 devices and 4 ports match, port order as configured |
| LEF | size, 4 pins, no metal outside a PIN or OBS |

Extraction puts about 91 ohm in series with M1's source (from the vss label to the device, through
the met1, mcon, li and licon of the source column, as Magic lumps them). At 4 uA and gm/Id near
10 /V that lowers the current by under 0.5 %; the bench's replica is the same extracted cell, so the
rows see it on both sides. In txdac8 every unit carries the same resistance, so it moves full scale,
not linearity.

## Rows (signoff/prims.toml; architecture section 6)

| row | limit | worst figure | margin |
|---|---|---|---|
| iu_mean: unit current, out at 1.0 V, vbn from a 16-unit replica fed 64 uA, vcn = vbn + 0.35 V | 3.8 to 4.2 uA, every corner (the architecture asks it at tt) | 4.0002 to 4.0008 uA | 0.2 uA |
| iu_sigma: sigma/mean of the unit current, 40 samples at tt | at most 1.0 % | 0.682 % | 32 % under |
| rout: least dV/dI at out over 0.6 to 1.8 V, every corner | at least 20 Mohm | 47.31 Mohm at ss_hot (0.6 V) | 2.4 times |

Per corner (benches/README.md has the node voltages):

| corner | Iu (uA) | sigma/mean, 40 samples | rout_min (Mohm), at 0.6 V |
|---|---|---|---|
| tt | 4.0004 | 0.682 % | 169.78 |
| ss_cold | 4.0002 | 0.814 % | 287.90 |
| ss_hot | 4.0007 | 0.550 % | 47.31 |
| ff_cold | 4.0003 | 0.830 % | 294.06 |
| ff_hot | 4.0008 | 0.561 % | 53.10 |

The row iu_sigma is judged at tt; the cold corners read more (gm/Id rises as it cools) and stay
under 1 %.

## Sizing against mismatch simulation

| figure | value | run |
|---|---|---|
| predicted sigma(Iu)/Iu of one unit | 0.662 % | `eisen-loom sizing unit`, commit 8f4476e, 2026-12-21 |
| predicted for the bench (replica of 16 units: times sqrt(1 + 1/16)) | 0.682 % | same |
| measured, 40 samples at tt (row iu_sigma) | 0.682 % | `signoff run signoff/prims.toml`, commit 968147c, 2026-12-21 |
| difference | -0.05 % (limit +/-20 %) | `make sizing-check` (`eisen-loom sizing compare --from build/signoff/prims/report.json`) after `signoff run signoff/prims.toml`, commit 8f4476e, 2026-12-21 |
| measured, 300 samples at tt | 0.635 % | `signoff sim signoff/prims.toml isrc_dc --corner tt --samples 300`, commit 033a0f7 (same cell), 2026-12-21 |

The 40-sample figure agrees with the prediction far closer than its own spread (about 11 % one
sigma); the 300-sample figure is 7 % under the prediction. Both are inside the 20 % that `make
check` holds.

## Planted fault

`isrc_short_m1` (tests/faults/isrc_short_m1.patch): M1 drawn 1 um long in layout and netlist alike.
LVS still matches; the row iu_sigma reads 3.60 % and fails, on every `signoff run` (design-review R8);
the same 3.60 % after the patch was regenerated for the current src/main.rs (`signoff run
signoff/prims.toml`, commit 8f4476e, 2026-12-21).
