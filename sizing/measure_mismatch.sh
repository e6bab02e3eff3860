#!/usr/bin/env bash
# nfet_01v8 mismatch fixture
set -euo pipefail

SIZES="2:4 4:4 5.5:4 8:4 3:6 6:6 4:8"   # W:L in um
CORNER=tt
TEMP=27
VDS=0.3
ITARGET_UA=4.0
ITARGET=${ITARGET_UA}e-6
SAMPLES=250
SEED=1

SCRIPT=measure_mismatch
source "$(dirname "$0")/kit.sh"
open_run nfet_01v8_mismatch.tsv nfet_mismatch

# solve Vgs, mismatch off
NS=$(echo $SIZES | wc -w)
report "solving Vgs for $ITARGET_UA uA at Vds $VDS V, $NS sizes, mismatch off"
{
  echo "* nfet_01v8: Vgs for $ITARGET A at Vds $VDS V, mismatch off"
  models 0
  i=0
  for s in $SIZES; do
    i=$((i + 1))
    echo "xm_$i d_$i g 0 0 sky130_fd_pr__nfet_01v8 w=${s%:*} l=${s#*:}"
    echo "vd_$i d_$i 0 $VDS"
  done
  echo "vg g 0 0.5"
  echo ".control"
  echo "dc vg 0.2 1.2 0.001"
  for j in $(seq 1 $i); do
    echo "meas dc vgs_$j find v(g) when i(vd_$j)=-$ITARGET"
    echo "print vgs_$j"
  done
  echo ".endc"
  echo ".end"
} > solve.sp
simulate solve.sp
VGS=$(awk -v n="$NS" '$1 ~ /^vgs_[0-9]+$/ && $2 == "=" && $3 + 0 > 0 { v[substr($1, 5)] = $3 }
  END { for (j = 1; j <= n; j++) { if (!(j in v)) exit 1; printf "%s ", v[j] } }' solve.log) \
  || die "cannot parse a Vgs from solve.log (see $RUN)"

# deck of the check and the mismatch run
mcdeck() {  # $1: MC_MM_SWITCH, $2: instances per size
  echo "* nfet_01v8: $2 instances per size at the solved Vgs, MC_MM_SWITCH=$1"
  models "$1"
  local i=0 s k vg
  read -ra vg <<< "$VGS"
  for s in $SIZES; do
    echo "vg_$((i + 1)) g_$((i + 1)) 0 ${vg[$i]}"
    i=$((i + 1))
    for k in $(seq 1 "$2"); do
      echo "xm_${i}_$k d_${i}_$k g_$i 0 0 sky130_fd_pr__nfet_01v8 w=${s%:*} l=${s#*:}"
      echo "vd_${i}_$k d_${i}_$k 0 $VDS"
    done
  done
  echo ".control"
  echo "op"
  for j in $(seq 1 $i); do for k in $(seq 1 "$2"); do echo "print i(vd_${j}_$k)"; done; done
  echo ".endc"
  echo ".end"
}

# parse "i(vd_I_K) = -value" into "I K current_A"
currents() {  # $1: log, $2: instances per size
  awk -v n="$NS" -v m="$2" '
    $1 ~ /^i\(vd_[0-9]+_[0-9]+\)$/ && $2 == "=" && $3 ~ /^-?[0-9.]+(e[-+]?[0-9]+)?$/ {
      split(substr($1, 6, length($1) - 6), a, "_"); key = a[1] " " a[2]
      if (key in id) exit 1
      id[key] = -$3; c++ }
    END { if (c != n * m) exit 1
          for (j = 1; j <= n; j++) for (k = 1; k <= m; k++) {
            if (!((j " " k) in id)) exit 1; printf "%d %d %.10e\n", j, k, id[j " " k] } }' "$1"
}

# nominal current
report "checking the nominal current at the solved Vgs, mismatch off"
mcdeck 0 1 > check.sp
simulate check.sp
currents check.log 1 > check.tsv || die "cannot parse the currents in check.log (see $RUN)"
awk -v t="$ITARGET" '{ if ($3 < t * 0.999 || $3 > t * 1.001) exit 1 }' check.tsv \
  || die "nominal current is not $ITARGET A at the solved Vgs (see $RUN/check.tsv)"

# mismatch run
report "mismatch run, $SAMPLES samples per size, seed $SEED, one ngspice run"
mcdeck 1 "$SAMPLES" > mc.sp
simulate mc.sp
currents mc.log "$SAMPLES" > mc.tsv || die "cannot parse $SAMPLES currents per size in mc.log (see $RUN)"

# statistics
report "statistics over $SAMPLES samples per size"
TABLE=$(awk -v sizes="$SIZES" -v vgs="$VGS" -v vds="$VDS" '
  function g6(x,  d) { d = (x == 0) ? 5 : 5 - (int(log(x < 0 ? -x : x) / log(10) + 100 + 1e-9) - 100)
                       return sprintf("%.*f", d < 0 ? 0 : d, x) }
  { n[$1]++; v[$1, n[$1]] = $3 * 1e6; s[$1] += $3 * 1e6 }
  END { ns = split(sizes, sz, " "); split(vgs, vg, " ")
    for (j = 1; j <= ns; j++) {
      split(sz[j], wl, ":"); m = s[j] / n[j]; q = 0
      for (k = 1; k <= n[j]; k++) q += (v[j, k] - m) ^ 2
      sd = sqrt(q / (n[j] - 1))
      if (sd < 1e-6 * m) exit 1
      printf "%s\t%s\t%s\t%s\t%d\t%s\t%s\t%s\n", g6(wl[1]), g6(wl[2]), g6(vg[j]), g6(vds),
             n[j], g6(m), g6(sd), g6(100 * sd / m) } }' mc.tsv) \
  || die "all samples of a size are equal: mismatch is off (see $RUN)"

# fixture
{
  echo "# generated: do not edit; nfet_01v8 drain-current mismatch at the unit current source's operating point"
  echo "# command: bash sizing/measure_mismatch.sh"
  echo "# simulator: $NGVER, one thread (set num_threads=1), ngbehavior=hsa"
  echo "# models: \$PDK_ROOT/sky130A/libs.tech/combined, $CORNER files, MC_MM_SWITCH=1 (as a signoff mismatch sample)"
  echo "# corner: $CORNER"
  echo "# temp_c: $TEMP"
  echo "# vds_v: $VDS (source and bulk at 0)"
  echo "# target_ua: $ITARGET_UA (vgs solved with MC_MM_SWITCH=0)"
  echo "# seed: $SEED (.option seed; $SAMPLES instances per size in one ngspice run)"
  printf 'w_um\tl_um\tvgs_v\tvds_v\tsamples\tmean_ua\tsigma_ua\tsigma_rel_pct\n'
  echo "$TABLE"
} > "$TMP"
keep_fixture

# coefficient A per size
report "coefficient A per size, A = sigma_rel_pct * sqrt(W L)"
awk -F'\t' '/^[0-9]/ { x = 1 / sqrt($1 * $2); sxy += x * $8; sxx += x * x
  printf "| %s | %s | %s | %s | %s | %.2f |\n", $1 + 0, $2 + 0, $3, $7, $8, $8 / x }
  END { printf "A (least squares through the origin on 1/sqrt(WL)) = %.3f %%*um\n", sxy / sxx }' "$OUT"
report "done in $((SECONDS - START)) s, run folder $RUN"
