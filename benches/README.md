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
On the extraction it works: `vx_v` is printed at every corner (Results below). Net x has no metal
(it is the uncontacted diffusion between the two gates), so no label can hold its name under a
layout fault; no bench needs it there.

## Results

On the extracted isrc_cas (parasitics "rc") as drawn by `eisen-loom prim isrc` at the sized
M1 W 3 um L 6 um, M2 W 3 um L 1 um. Run: `make bench CORNER=tt`, `CORNER=ss`, `CORNER=ff`
(`signoff sim signoff/prims.toml BENCH --corner C`), commit 968147c, 2026-12-21. signoff draws
40 mismatch samples at every corner in `signoff sim`; the row iu_sigma is judged at tt only.

| corner | iu_ua | vbn_v | vcn_v | vx_v | sigma/mean, 40 samples | rout_min_mohm (at 0.6 V) |
|---|---|---|---|---|---|---|
| tt | 4.0004 | 0.80036 | 1.1504 | 0.39354 | 0.00682 | 169.78 |
| ss_cold | 4.0002 | 0.83169 | 1.1817 | 0.37566 | 0.00814 | 287.90 |
| ss_hot | 4.0007 | 0.80476 | 1.1548 | 0.41600 | 0.00550 | 47.31 |
| ff_cold | 4.0003 | 0.79516 | 1.1452 | 0.37524 | 0.00830 | 294.06 |
| ff_hot | 4.0008 | 0.76638 | 1.1164 | 0.41490 | 0.00561 | 53.10 |

The least output resistance sits at out = 0.6 V at every corner, where M2 comes nearest to the
edge of saturation; it is least when hot. vcas = 0.35 V is still the best choice for the sized cell:
`signoff sim signoff/prims.toml isrc_rout --corner C --at vcas=0.25,0.3,0.35` (commit 033a0f7,
2026-12-21) gave a worst-corner (ss_hot) rout_min of 35.3, 47.6 and 47.3 Mohm, while at tt 0.35 V
gave the most (107, 155, 170 Mohm).

### The study on the provisional cell

Before the sizing was fixed, the benches were tried on a provisional schematic (M1 and M2 W 5.5,
M1 L 4; scratch configuration, schematic netlist, 2026-12-21). There sigma/mean was 0.92 % over
300 samples, 8 % under the row, which showed that the unit's mismatch at 4 uA follows gm/Id (the
kit's mismatch is a threshold shift only) and hardly W: W +/-20 % moved it by 2 %, M1 L 5 um
brought it to 0.75 %. That is why the sizing (sizing/README.md) takes A by aspect ratio; the sized
3/6 cell reads 0.68 % (40 samples) and 0.635 % (300 samples, `signoff sim signoff/prims.toml
isrc_dc --corner tt --samples 300`, commit 033a0f7, 2026-12-21).

### Checks of the benches themselves

Scratch runs, 2026-12-21 19:17 to 19:20 UTC, `--schematic --corner tt`:
- rout deck with the current's sign turned (a falling current): `rout_min_mohm = -667.32`,
  row `min = 20` missed.
- rout deck with a current that never moves: `rout_min_mohm = inf`, row not measured (fails).
- iu_sigma with `max = 0.005`: missed at 0.008544525, so the limit is read as a fraction.
