# The unit switch and the drivers' crossing voltage

txdac8 steers each segment of n isrc_cas units (n = 1, 2, 4, 8 or 16) through a differential pair
of nfet_01v8 switches into outp and outn. Each side of the pair is n unit switches in parallel, so
that every unit switch carries one unit current of 4 uA in every segment. The sources of the pair
meet at the common node, where the drains of the segment's isrc_cas units sit.

| item | value |
|---|---|
| unit switch | nfet_01v8, W 1 um, L 0.15 um, bulk on vss |
| one side of a segment of n units | n unit switches (`m=n` on the kit device) |
| gate load of one unit switch | 0.82 to 0.83 fF, the gate charge of a 0 to vdd edge over vdd |
| least crossing voltage of the drivers | 1.50 V at every corner |

Unless a line names another run, each figure here is from
`signoff sim signoff/switch-study.toml switch_op --corner tt` and
`signoff sim signoff/switch-study.toml switch_cgg --corner tt`, and the same at ss_cold, ss_hot,
ff_cold and ff_hot, with OMP_NUM_THREADS=1, at commit 526fea1 on 2026-12-22, on the extracted isrc_cas
(parasitics "rc"). sizing/switch_study.txt holds every figure these runs printed.

## The benches

signoff/switch-study.toml includes signoff/prims.toml and adds the two benches, so they run with the
models, corners and extracted isrc_cas of sign-off. Both bias the units as benches/isrc_dc.sp does,
from a replica of 16 isrc_cas fed 64 uA with vcn = vbn + 0.35 V. Each deck holds one 16-unit segment
for each candidate unit switch (W 0.42, 0.5, 1 and 2 um, all L 0.15 um), with 16 separate isrc_cas
instances on its common node and each side of the pair drawn as the unit with `m=16`. Ideal sources
hold outp at 1.749 V, the drop of full scale on its 50 ohm, and outn at 1.8 V.

| deck | what runs | prints |
|---|---|---|
| benches/switch_op.sp | an operating point with the on-gate (outp side) at vdd and the off-gate at 0, then both gates at a common Vx, swept by `.dc` from vdd down to 0.8 V in 2 mV steps | `wNNN_cn_static_v`, `wNNN_iseg_static_ua`, `wNNN_vx_cn0v6_v`, `wNNN_vx_drop1pct_v`, `wNNN_cn_drop1pct_v`, `wNNN_vgs_half_v`, `wNNN_ion_cross_ua`, `wNNN_ioff_cross_ua`, `wNNN_cn_vx1v6_v` to `wNNN_cn_vx1v0_v`, and at `vxmin` `wNNN_cn_vxmin_v`, `wNNN_drop_vxmin_pct`, `wNNN_cn_margin_v`, `wNNN_vx_margin_v` |
| benches/switch_cgg.sp | an operating point for each segment's static common node, then one unit switch and one 16-unit switch with the source held at that node and the drain at 1.749 V, operating points at gate 0 and vdd for the model's cgg, and a transient with the gate ramped from 0 to vdd in 10 ns | `wNNN_qg_fc`, `wNNN_cg_ramp_ff`, `wNNN_cg_off_ff`, `wNNN_cg_on_ff`, `wNNN_cg16_ramp_ff`, `wNNN_cgg_off_model_ff`, `wNNN_cgg_on_model_ff`, `wNNN_overlap_model_ff`, `wNNN_iunit_on_ua` and the agreement in % |

NNN is the unit's width in hundredths of a um (042, 050, 100, 200). The segment current is the sum of
both drain currents. `vgs_half_v` is Vx minus the common node where the node reaches 0.6 V, with
the source at the common node and the bulk on vss, so the body effect is in. `vxmin` in
switch_op.sp is the least crossing voltage derived below. You run one bench at one corner with

    signoff sim signoff/switch-study.toml switch_op --corner ss_cold

A run of switch_op at tt took 6 s. The transient steps at 10 ps. A run of switch_cgg at tt with
the step at 2.5 ps (same commit and date) moved no figure by more than 0.05 %.

## Choosing the unit switch

At 4 uA a unit, a wider switch needs less Vgs, so the common node sits higher and the segment keeps
more headroom, but it loads its driver more. The common node must stay at 0.6 V or above, where
isrc_cas still holds its output resistance row. The static common node has the on-gate at vdd.
The crossing columns have both gates at Vx.

tt (1.8 V, 27 C)

| unit W/L (um) | static common node (V) | above 0.6 V (mV) | Vx at common node 0.6 V (V) | Vx at 1 % current drop (V) | common node there (V) | Vgs at the crossing (V) | gate load per unit (fF) |
|---|---|---|---|---|---|---|---|
| 0.42/0.15 | 0.882 | 282 | 1.425 | 1.110 | 0.333 | 0.825 | 0.35 |
| 0.5/0.15 | 0.902 | 302 | 1.404 | 1.092 | 0.333 | 0.804 | 0.42 |
| 1/0.15 | 0.954 | 354 | 1.354 | 1.045 | 0.333 | 0.754 | 0.82 |
| 2/0.15 | 1.006 | 406 | 1.302 | 0.994 | 0.333 | 0.702 | 1.63 |

ss_cold (1.62 V, -40 C)

| unit W/L (um) | static common node (V) | above 0.6 V (mV) | Vx at common node 0.6 V (V) | Vx at 1 % current drop (V) | common node there (V) | Vgs at the crossing (V) | gate load per unit (fF) |
|---|---|---|---|---|---|---|---|
| 0.42/0.15 | 0.615 | 15 | 1.560 | 1.191 | 0.289 | 0.960 | 0.35 |
| 0.5/0.15 | 0.650 | 50 | 1.519 | 1.151 | 0.288 | 0.919 | 0.42 |
| 1/0.15 | 0.714 | 114 | 1.451 | 1.087 | 0.289 | 0.851 | 0.82 |
| 2/0.15 | 0.767 | 167 | 1.397 | 1.036 | 0.289 | 0.797 | 1.62 |

ss_hot (1.62 V, 125 C)

| unit W/L (um) | static common node (V) | above 0.6 V (mV) | Vx at common node 0.6 V (V) | Vx at 1 % current drop (V) | common node there (V) | Vgs at the crossing (V) | gate load per unit (fF) |
|---|---|---|---|---|---|---|---|
| 0.42/0.15 | 0.694 | 94 | 1.451 | 1.220 | 0.407 | 0.851 | 0.35 |
| 0.5/0.15 | 0.729 | 129 | 1.414 | 1.185 | 0.407 | 0.814 | 0.42 |
| 1/0.15 | 0.800 | 200 | 1.340 | 1.114 | 0.408 | 0.740 | 0.82 |
| 2/0.15 | 0.859 | 259 | 1.277 | 1.051 | 0.408 | 0.677 | 1.62 |

ff_cold (1.98 V, -40 C)

| unit W/L (um) | static common node (V) | above 0.6 V (mV) | Vx at common node 0.6 V (V) | Vx at 1 % current drop (V) | common node there (V) | Vgs at the crossing (V) | gate load per unit (fF) |
|---|---|---|---|---|---|---|---|
| 0.42/0.15 | 1.074 | 474 | 1.400 | 1.035 | 0.287 | 0.800 | 0.35 |
| 0.5/0.15 | 1.080 | 480 | 1.393 | 1.030 | 0.287 | 0.793 | 0.42 |
| 1/0.15 | 1.128 | 528 | 1.347 | 0.990 | 0.286 | 0.747 | 0.83 |
| 2/0.15 | 1.175 | 575 | 1.306 | 0.952 | 0.287 | 0.706 | 1.65 |

ff_hot (1.98 V, 125 C)

| unit W/L (um) | static common node (V) | above 0.6 V (mV) | Vx at common node 0.6 V (V) | Vx at 1 % current drop (V) | common node there (V) | Vgs at the crossing (V) | gate load per unit (fF) |
|---|---|---|---|---|---|---|---|
| 0.42/0.15 | 1.155 | 555 | 1.289 | 1.058 | 0.403 | 0.689 | 0.35 |
| 0.5/0.15 | 1.161 | 561 | 1.281 | 1.051 | 0.403 | 0.681 | 0.42 |
| 1/0.15 | 1.191 | 591 | 1.255 | 1.028 | 0.403 | 0.655 | 0.83 |
| 2/0.15 | 1.257 | 657 | 1.185 | 0.959 | 0.403 | 0.585 | 1.66 |

The static segment current is 63.99 to 64.02 uA for every candidate at every corner. ss_cold
decides. W 0.42 and 0.5 um leave the static common node only 15 and 50 mV above 0.6 V, and their
crossing would have to stay above 1.56 and 1.52 V of a 1.62 V supply. W 1 um leaves 114 mV and
loads its driver with 0.82 fF. W 2 um would add 53 mV of static headroom and lower the crossing
by 54 mV, at twice the gate load (26 fF for a 16-unit segment). The unit switch is therefore W 1 um,
L 0.15 um.

Draw a segment as n unit devices (`m=n`), not as one device n times as wide. The kit's narrow-width
terms make a wide device carry far more per um. In a scratch operating point at tt (own deck with
the kit's combined models, not kept), one device of W 6.72 um carried 55 uA where 16 of W 0.42 um
carried 15.7 uA, at the same Vgs and Vds.

## Gate load on the drivers

A driver of a segment of n units drives the gates of n unit switches, one side of the pair. The
figure below is the gate charge of a 0 to vdd edge over vdd, the capacitance the driver charges on
each rising edge, without the wiring. The 16-unit figure is measured on a device with `m=16`, which
reads 16.00 times the unit at every corner. The others are n times the unit.

| units n | gate load at tt (fF) | largest gate load, ff_hot (fF) | gate charge per edge at ff_hot, 1.98 V (fC) |
|---|---|---|---|
| 1 | 0.82 | 0.83 | 1.65 |
| 2 | 1.64 | 1.67 | 3.30 |
| 4 | 3.29 | 3.34 | 6.61 |
| 8 | 6.58 | 6.68 | 13.2 |
| 16 | 13.2 | 13.4 | 26.4 |

Over the 0 to vdd ramp the source is held at the segment's static common node and the drain at
1.749 V, so at the top of the ramp the unit carries 4.000 uA (3.9998 to 4.0011 uA at the five
corners), as it does in the segment. The charge over the first 5 % of the ramp gives the off-state
capacitance, and the charge over the last 5 % the on-state one.

The guide txdac8_dig, the digital front end, sizes its dummy loads with 0.90 fF for the unit
switch, from bench gate_cap. That bench holds the source at 0.7 V, the common node of bench dig's
loads, where this bench holds it at the static common node, 0.954 V at tt. With the lower source
the switch turns on earlier in the edge and takes more charge. A copy of bench gate_cap with the
source at 0.9539 V and the drain at 1.749 V reads 0.822 fF, as here, and at 0.7 V 0.897 fF
(scratch runs of signoff sim at tt, commit f502b7c, 2026-12-22).

| corner | off, from charge (fF) | off, model cgg plus overlaps (fF) | on, from charge (fF) | on, model cgg plus overlaps (fF) | model cgg alone, off and on (fF) |
|---|---|---|---|---|---|
| tt | 0.865 | 0.874 | 1.067 | 1.118 | 0.381 and 0.626 |
| ss_cold | 0.861 | 0.869 | 1.098 | 1.152 | 0.394 and 0.677 |
| ss_hot | 0.840 | 0.847 | 1.055 | 1.091 | 0.372 and 0.616 |
| ff_cold | 0.886 | 0.896 | 1.087 | 1.156 | 0.385 and 0.645 |
| ff_hot | 0.868 | 0.876 | 1.069 | 1.112 | 0.365 and 0.601 |

The model's cgg from an operating point, as the second opinion, does not agree within 20 %. For
the 1 um unit the charge measurement reads 62 to 78 % above it in the on state and 118 to 137 %
above it off. The model's cgg is the intrinsic capacitance only, and the overlap capacitances, which
the model reports apart as cgso, cgdo and cgbo (0.475 to 0.511 fF for the unit), are not in it. With
them added, the charge measurement agrees within 1.1 % off and within 6.0 % on for the 1 um unit,
and within 6.5 % on for every candidate, at every corner.

## The least crossing voltage

During a transition both gates sit near the drivers' crossing voltage Vx, both switches share the
segment current, and the common node falls with Vx. For the 1 um unit switch:

| Vx (V) | tt (V) | ss_cold (V) | ss_hot (V) | ff_cold (V) | ff_hot (V) |
|---|---|---|---|---|---|
| 1.6 | 0.815 | 0.729 | 0.824 | 0.824 | 0.902 |
| 1.5 | 0.727 | 0.642 | 0.738 | 0.735 | 0.814 |
| 1.4 | 0.640 | 0.556 | 0.652 | 0.647 | 0.727 |
| 1.3 | 0.553 | 0.470 | 0.566 | 0.558 | 0.639 |
| 1.2 | 0.466 | 0.384 | 0.480 | 0.470 | 0.552 |
| 1.1 | 0.380 | 0.299 | 0.396 | 0.382 | 0.465 |
| 1.0 | 0.295 | 0.216 | 0.313 | 0.295 | 0.379 |

At ss_cold the common node reaches 0.6 V at Vx = 1.451 V. The segment current falls 1 % below its
static value only at Vx = 1.087 V, with the node at 0.289 V, so the 0.6 V bound comes first. There
one switch has a Vgs of 0.851 V, and the two carry 31.3 and 32.7 uA, not quite half each, because
their drains sit at 1.749 and 1.8 V.

The least crossing voltage is 1.451 V plus a margin of 50 mV, rounded to 1.50 V, which leaves 49 mV.
The margin stands for what the bench leaves out, the skew between a driver's two outputs at the
crossing, the resistance and capacitance of the common node and gate wiring, and the threshold
mismatch of the pair. None of these was simulated. Near 1.5 V the ss_cold common node falls 0.86 V
per V of Vx, so the 49 mV keep it 42 mV above 0.6 V. At ss_cold 1.50 V is 120 mV under vdd, so a
driver's rising output must be nearly at the top before the falling one leaves vdd.

The check of 1.50 V at every corner (`vxmin` in switch_op.sp):

| corner | vdd (V) | Vx at common node 0.6 V (V) | Vx at 1 % current drop (V) | common node at Vx 1.50 V (V) | margin in Vx (mV) | current drop at Vx 1.50 V (%) |
|---|---|---|---|---|---|---|
| tt | 1.8 | 1.354 | 1.045 | 0.727 | 146 | 0.012 |
| ss_cold | 1.62 | 1.451 | 1.087 | 0.642 | 49 | 0.004 |
| ss_hot | 1.62 | 1.340 | 1.114 | 0.738 | 160 | 0.008 |
| ff_cold | 1.98 | 1.347 | 0.990 | 0.735 | 153 | 0.014 |
| ff_hot | 1.98 | 1.255 | 1.028 | 0.814 | 245 | 0.026 |

The bound is met at every corner, and ss_cold holds the least margin. The hot corners lose the 1 %
of current at a higher common node (0.41 V against 0.29 V cold), still well below 0.6 V.

## What was not run

| not run | what it leaves open |
|---|---|
| mismatch samples | every run is one nominal sample at each corner |
| the crossing corners of signoff/crossings.toml | ff at low vdd, ss at high vdd, sf and fs |
| segments of 1, 2, 4 and 8 units | they carry the same 4 uA per unit switch, but only the 16-unit segment was simulated |
| a drawn and extracted switch pair | the switches are kit devices without drain and source areas, and the common node has no wiring |
| a transient with the drivers | the crossing bound comes from the DC sweep, which lets the node settle at every Vx |
| codes other than full scale | outp sits at 1.749 V and outn at 1.8 V in every run |
