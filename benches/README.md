# Benches of isrc_cas, the cascoded unit current source

`isrc_cas` is the unit source of the txdac8 current-steering DAC (Iu = 4 uA at tt).
Ports, in order: `out vbn vcn vss`. M1 (nfet_01v8, gate vbn, source and bulk vss, drain x)
is the current source; M2 (nfet_01v8, gate vcn, source x, bulk vss, drain out) is its cascode.

| deck | prints | serves the rows |
|---|---|---|
| `isrc_dc.sp` | `iu_ua` (current into out, uA); `vbn_v`, `vcn_v`, `vx_v` (V) | `iu_mean` (every corner), `iu_sigma` (40 mismatch samples at tt) |
| `isrc_rout.sp` | `rout_min_mohm` (Mohm), `rout_min_at_v` (V); `iu_0v6_ua`, `iu_1v8_ua` (uA) | `rout` (every corner) |

Both are plain ngspice decks. They instantiate `isrc_cas` by name and hold no models and no copy
of the cell: signoff supplies the models, corner, temperature, seed and the cell's netlist
(schematic, or the extraction once there is a layout). Neither deck depends on the cell's W or L.

## Bias scheme

**vbn: a self-biased replica of 16 units.** An ideal reference of 16 x 4 uA = 64 uA
(`IREF 0 vbn {16*iu}`) flows into 16 copies of `isrc_cas` in parallel, each instanced as
`XREPn vbn vbn vcn 0 isrc_cas`: out and vbn tied, so each copy is a wide-swing (low-voltage)
cascode diode. The replica's M2 has the unit's gate voltage vcn and the unit's current, so the
replica's x node sits at the unit's vx, and vbn is taken where the replica's M1 has the unit's Vds.
The unit's current then follows the reference at every corner, whatever the threshold does.

The replica is 16 instances of the cell itself rather than two kit devices with m=16:
- it follows the cell's final W and L (Pelgrom sizing may move W by 20 %), and its layout and
  parasitics once the cell is extracted;
- each instance draws its own mismatch, so the replica adds 1/sqrt(16) = 1/4 of a unit's sigma,
  as in the DAC's bias generator. The kit's mismatch term divides by sqrt(l*w*mult) with the
  device's own `mult`, and in a scratch run an `m=16` on the `X` line of the cell was not applied
  at all (vbn came out at 1.2 V with all 64 uA in one unit); 16 plain instances avoid both questions.

**vcn: an ideal source referred to vbn**, vcn = vbn + vcas with vcas = 0.35 V
(`EVCN vcn vcs vbn 0 1`, `VCAS vcs 0 {vcas}`). M1 and M2 are the same device type at the same
current, so vx = vbn + vcas - Vgs2 is nearly free of threshold: the scratch runs below give
vx = 0.32 to 0.345 V at all five corners while vbn moves from 0.64 to 0.74 V. This keeps
M1 at Vds - Vdsat >= 0.15 V (BSIM Vdsat of M1: 0.114 V at ff_cold to 0.188 V at ss_hot) and
leaves M2 at least 0.25 V of Vds at out = 0.6 V (Vdsat of M2: 0.068 to 0.111 V). A diode branch
would need bias-device sizes of its own that do not follow the cell; the referred source has none,
and models a bias generator that tracks. The 0.35 V came from a sweep of vcas, choosing the
highest worst-corner `rout_min_mohm` (scratch ngspice decks with the same bench circuit,
2026-12-21, schematic netlist, provisional W):

| vcas (V) | tt | ss_cold | ss_hot | ff_cold | ff_hot | rout_min_mohm, least |
|---|---|---|---|---|---|---|
| 0.20 | 116 | 130 | 63 | 133 | 65 | 63 |
| 0.25 | 201 | 193 | 122 | 196 | 125 | 122 |
| 0.30 | 288 | 261 | 186 | 265 | 189 | 186 |
| **0.35** | 337 | 339 | 221 | 342 | 223 | **221** |
| 0.40 | 327 | 374 | 205 | 368 | 207 | 205 |
| 0.45 | 260 | 321 | 140 | 317 | 141 | 140 |

The real bias generator must hold vcn - vbn near 0.35 V over the corners; the block's own benches
judge that one.

**out: held at the switch common node**, vsw = 1.0 V (`VSW out 0 {vsw}`) in `isrc_dc.sp`.
The figure is the current into out: `iu_ua = -i(vsw) * 1e6`.

**No supply.** `isrc_cas` has no supply pin, the reference is ideal and out is held or swept at
fixed voltages, so no node follows `{vdd}`. signoff asks a deck run at corners of different vdd to
use `{vdd}` unless the row says in its `reason` that the circuit has no such supply; the rows
`iu_mean` and `rout` carry that reason.

## Output resistance (isrc_rout.sp)

`.dc VSW 0.5 1.9 0.01` sweeps out past both ends of the row's range. At each point k the central
difference r = (V[k+1] - V[k-1]) / (I[k+1] - I[k-1]) is formed, and the least r over
0.6 V <= V <= 1.8 V is printed as `rout_min_mohm`, with its voltage as `rout_min_at_v`.
- The ends are not fooled: the points at 0.6 and 1.8 V have real neighbours at 0.59 and 1.81 V,
  and no one-sided difference is used.
- The slope is printed as it is. A current that falls with V gives a negative r, which a lone
  min fails; a current that does not move at all prints `rout_min_mohm = inf`, which signoff
  reads as no value, so the row fails. Both were tried in scratch (see below).
- `.options reltol=1e-6 abstol=1e-15 vntol=1e-9` keep the 10 mV differences clean. At tt the
  difference gave 337.37 Mohm at 0.6 V, and an `.ac` at 1 Hz at the same bias gave 337.70 Mohm
  (scratch ngspice, 2026-12-21); the kit's default tolerances gave the same to 4 digits.
- The range is the row's at every corner, so at ss (vdd = 1.62 V) out is swept above vdd.
- `iu_0v6_ua` and `iu_1v8_ua` show the current at the range's ends, for the designer.

## sigma/mean is a fraction

signoff's `statistic = "sigma/mean"` is the sample standard deviation over |mean|, as a fraction:
the row's `max = 0.01` is 1 %. Shown by experiment (a scratch row with `max = 0.005` was
missed at 0.008544525, the same 40 samples that met `max = 0.01`) and by signoff's rule for the
statistic (stdev / abs(mean)). signoff has no guard against a wrong scale here: its unit check
looks only at prefixed units, so a `max = 1.0` meant as percent would pass 100 %. Keep `0.01`.

## Inner nets

`vx_v = v(xdut.x)`: x is a net of the cell's top level. signoff renames the extracted flat netlist
to the schematic's net names, so `xdut.x` is the same probe on the schematic and on the extraction;
with `parasitics = "rc"` the other pieces of net x are `x__*`, and one piece keeps the name `x`.
Under a layout fault only nets labelled in the top cell keep their names, so the layout should
label x on metal. Device probes (`@m...`) would need `--schematic` and are not used.
This is read from signoff's documentation and rules; it is not yet tried on an extraction, since
the cell has no layout.

## Results

All figures: **scratch configuration, schematic netlist, provisional W** (M1 W=5.5 L=4,
M2 W=5.5 L=1), cell `layout = ""`, the locked corners of `prims.limits.toml`.

Run A: `signoff sim signoff/prims.toml isrc_dc isrc_rout --schematic`, 2026-12-21 19:22 UTC,
with the entries at the end of this file.

| corner | iu_ua | vbn_v | vcn_v | vx_v | rout_min_mohm | at (V) |
|---|---|---|---|---|---|---|
| tt (27 C, 1.8 V) | 4.0006 | 0.69093 | 1.0409 | 0.33199 | 337.37 | 0.6 |
| ss_cold (-40 C, 1.62 V) | 4.0005 | 0.73749 | 1.0875 | 0.32277 | 338.58 | 1.8 |
| ss_hot (125 C, 1.62 V) | 4.0008 | 0.66978 | 1.0198 | 0.34412 | 221.24 | 0.6 |
| ff_cold (-40 C, 1.98 V) | 4.0006 | 0.70495 | 1.0550 | 0.32348 | 341.77 | 1.8 |
| ff_hot (125 C, 1.98 V) | 4.0009 | 0.63691 | 0.98691 | 0.34496 | 223.42 | 0.6 |

| row | limit | figure | run |
|---|---|---|---|
| iu_mean | 3.8 to 4.2 uA, every corner | 4.0005 to 4.0009 uA, met | A |
| iu_sigma | sigma/mean <= 0.01, 40 samples at tt | 0.008545 (0.85 %), met | A (tt, 40 samples: iu_ua 3.934 to 4.079, sigma 0.0342 uA) |
| rout | >= 20 Mohm, 0.6 to 1.8 V, every corner | 221.24 Mohm at ss_hot, 0.6 V, met | A |

`signoff run signoff/prims.toml --only spec -v` (2026-12-21 19:23 UTC) reports the three
`/schematic` items passed and the rows themselves failed only because isrc_cas has no layout yet.

### The margin of iu_sigma

The 40-sample figure is an estimate with about 11 % (one sigma) spread of its own. With more samples:

| run | cell | samples | sigma/mean |
|---|---|---|---|
| B: `signoff sim signoff/prims.toml isrc_dc --schematic --corner tt --samples 300`, 2026-12-21 19:21 UTC | provisional | 300 | 0.00923 |
| C: `signoff sim signoff/prims_w.toml isrc_dc --schematic --corner tt --samples 300 -D w=4.4`, 2026-12-21 19:18 UTC | M1 and M2 W=4.4 | 300 | 0.00942 |
| D: as C with `-D w=6.6`, 2026-12-21 19:18 UTC | M1 and M2 W=6.6 | 300 | 0.00905 |
| E: as C with `-D w=L5`, 2026-12-21 19:18 UTC | M1 W=5.5 L=5 | 300 | 0.00746 |
| F: as C with `-D w=W44L5`, 2026-12-21 19:18 UTC | M1 W=4.4 L=5 | 300 | 0.00757 |

`signoff/prims_w.toml` is the scratch configuration with the cell's schematic chosen by `w`
(scratch variants of the schematic; all else as the provisional cell).

The row is met with the provisional sizes, but sigma/mean is about 0.92 %, 8 % under the limit.
The kit's numbers agree: sigma(Vth) of M1 = 3.356 mV*um / sqrt(5.5 um * 4 um) times the kit's
small-size factor 1.019 = 0.729 mV; gm/Id of M1 = 12.3 /V (scratch ngspice operating point at tt,
2026-12-21); so 0.90 % for the unit, and 0.925 % with the replica's 1/4 (times sqrt(1 + 1/16)).
If the 40 draws change (another seed, or another order of devices in the extracted netlist), a
40-sample estimate lands above 0.01 about one time in five (a draw of 40 normal samples at
sigma 0.923 %). With the kit's threshold-only mismatch, sigma(I)/I = (gm/Id) sigma(Vth) goes
as 1/L in strong inversion and hardly with W (runs C, D: W +/-20 % moves it by 2 %). M1 L = 5 um
(run E) brings it to 0.75 % (25 % margin; a 40-sample estimate above 1 % about once in 800).
With M1 L = 5, run `signoff sim signoff/prims_w.toml isrc_dc isrc_rout --schematic -D w=L5`
(2026-12-21 19:19 UTC) gave iu_ua 4.0004 to 4.0007, vx_v 0.333 to 0.361 V,
rout_min_mohm 231.02 (ss_hot, 0.6 V) and, at 40 samples, 0.00691.

### W +/-20 %

The benches are indifferent to W. Scratch variants of the schematic (all five corners,
`signoff sim signoff/prims_w.toml isrc_dc isrc_rout --schematic -D w=4.4` and `-D w=6.6`,
2026-12-21 19:17 UTC):

| W (um), M1 and M2 | iu_ua | vx_v | rout_min_mohm (corner, V) | sigma/mean, 40 samples |
|---|---|---|---|---|
| 4.4 | 4.0005 to 4.0010 | 0.329 to 0.352 | 162.81 (ss_hot, 0.6) | 0.00873 |
| 5.5 | 4.0005 to 4.0009 | 0.323 to 0.345 | 221.24 (ss_hot, 0.6) | 0.00854 |
| 6.6 | 4.0005 to 4.0009 | 0.319 to 0.341 | 249.45 (ss_hot, 0.6) | 0.00838 |

### Checks of the benches themselves

Scratch runs, 2026-12-21 19:17 to 19:20 UTC, `--schematic --corner tt`:
- rout deck with the current's sign turned (a falling current): `rout_min_mohm = -667.32`,
  row `min = 20` missed.
- rout deck with a current that never moves: `rout_min_mohm = inf`, row not measured (fails).
- iu_sigma with `max = 0.005`: missed at 0.008544525, so the limit is read as a fraction.

## The configuration's entries

```toml
[[bench]]
name = "isrc_dc"
deck = "benches/isrc_dc.sp"

[[bench]]
name = "isrc_rout"
deck = "benches/isrc_rout.sp"

[[spec]]
name = "iu_mean"
figure = "isrc_dc.iu_ua"
min = 3.8
max = 4.2
unit = "uA"
cell = "isrc_cas"
about = "unit current into out, out held at 1.0 V, vbn from a 16-unit replica fed 64 uA, vcn = vbn + 0.35 V"
reason = "isrc_cas has no supply pin: out is held at the switch common node (1.0 V) and the reference is an ideal 64 uA source, so no node of the bench follows vdd"

[[spec]]
name = "iu_sigma"
figure = "isrc_dc.iu_ua"
samples = 40
statistic = "sigma/mean"
max = 0.01
cell = "isrc_cas"
about = "sigma/mean of the unit current over 40 mismatch samples at tt, as a fraction (0.01 is 1 %); the replica draws mismatch too"

[[spec]]
name = "rout"
figure = "isrc_rout.rout_min_mohm"
min = 20
unit = "Mohm"
cell = "isrc_cas"
about = "least dV/dI at out over 0.6 to 1.8 V (central differences of a 0.5 to 1.9 V sweep)"
reason = "isrc_cas has no supply pin: out is swept over the row's fixed 0.6 to 1.8 V and the reference is an ideal 64 uA source, so no node of the bench follows vdd"
```
