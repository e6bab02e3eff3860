#!/usr/bin/env bash
# pfet_01v8 pair offset fixture
set -euo pipefail

SIZES="4:1 8:1 16:1 8:2 16:2 32:2 16:4"   # W:L in um
CORNER=tt
TEMP=27
VDD=1.8
ID_UA=5.0
ID=${ID_UA}e-6
SAMPLES=250
SEED=1

SCRIPT=measure_pair_offset
source "$(dirname "$0")/kit.sh"
open_run pfet_01v8_offset.tsv pfet_offset

# deck of the check and the mismatch run
NS=$(echo $SIZES | wc -w)
deck() {  # $1: MC_MM_SWITCH, $2: instances per size, $3: 1 to print |Vsd| too
  echo "* pfet_01v8: $2 diode-connected instances per size at $ID_UA uA, MC_MM_SWITCH=$1"
  models "$1"
  echo "vs s 0 $VDD"
  local i=0 s k
  for s in $SIZES; do
    i=$((i + 1))
    for k in $(seq 1 "$2"); do
      echo "xm_${i}_$k d_${i}_$k d_${i}_$k s s sky130_fd_pr__pfet_01v8 w=${s%:*} l=${s#*:} nf=1 mult=1"
      echo "id_${i}_$k d_${i}_$k 0 $ID"
    done
  done
  echo ".control"
  echo "op"
  for j in $(seq 1 $i); do
    for k in $(seq 1 "$2"); do
      echo "let vsg_${j}_$k = $VDD - v(d_${j}_$k)"
      echo "print vsg_${j}_$k"
      if [ "$3" = 1 ]; then
        echo "let vsd_${j}_$k = abs(v(s) - v(d_${j}_$k))"
        echo "print vsd_${j}_$k"
      fi
    done
  done
  echo ".endc"
  echo ".end"
}

# parse "NAME_I_K = value" into "I K value"
values() {  # $1: log, $2: NAME, $3: instances per size
  awk -v n="$NS" -v m="$3" -v name="$2" '
    $1 ~ ("^" name "_[0-9]+_[0-9]+$") {
      if (NF != 3 || $2 != "=" || $3 !~ /^-?[0-9.]+(e[-+]?[0-9]+)?$/) { bad = 1; exit }
      split(substr($1, length(name) + 2), a, "_"); key = a[1] " " a[2]
      if (key in v) { bad = 1; exit }
      v[key] = $3; c++ }
    END { if (bad || c != n * m) exit 1
          for (j = 1; j <= n; j++) for (k = 1; k <= m; k++) {
            if (!((j " " k) in v)) exit 1; printf "%d %d %.10e\n", j, k, v[j " " k] } }' "$1"
}

# nominal Vsg
report "checking the nominal Vsg and |Vsd| at $ID_UA uA, $NS sizes, mismatch off"
deck 0 1 1 > check.sp
simulate check.sp
values check.log vsg 1 > check_vsg.tsv || die "cannot parse a Vsg in check.log (see $RUN)"
values check.log vsd 1 > check_vsd.tsv || die "cannot parse a |Vsd| in check.log (see $RUN)"
paste -d ' ' check_vsg.tsv check_vsd.tsv | awk -v sizes="$SIZES" -v vdd="$VDD" '
  BEGIN { split(sizes, sz, " ") }
  { printf "measure_pair_offset: W:L %s, Vsg %.6f V, |Vsd| %.6f V\n", sz[$1], $3, $6
    if ($3 <= 0 || $3 >= vdd || $6 <= 0 || $6 >= vdd) exit 1 }' \
  || die "a nominal drain lies outside the rails (see $RUN/check.log)"
VSG=$(awk '{ printf "%s ", $3 }' check_vsg.tsv)

# mismatch run
report "mismatch run, $SAMPLES samples per size, seed $SEED, one ngspice run"
deck 1 "$SAMPLES" 0 > mc.sp
simulate mc.sp
values mc.log vsg "$SAMPLES" > mc.tsv || die "cannot parse $SAMPLES Vsg per size in mc.log (see $RUN)"

# statistics
report "statistics over $SAMPLES samples per size"
TABLE=$(awk -v sizes="$SIZES" -v vsg="$VSG" -v id="$ID_UA" '
  function g6(x,  d) { d = (x == 0) ? 5 : 5 - (int(log(x < 0 ? -x : x) / log(10) + 100 + 1e-9) - 100)
                       return sprintf("%.*f", d < 0 ? 0 : d, x) }
  { n[$1]++; v[$1, n[$1]] = $3; s[$1] += $3 }
  END { ns = split(sizes, sz, " "); split(vsg, vn, " ")
    for (j = 1; j <= ns; j++) {
      split(sz[j], wl, ":"); m = s[j] / n[j]; q = 0
      for (k = 1; k <= n[j]; k++) q += (v[j, k] - m) ^ 2
      sd = sqrt(q / (n[j] - 1))
      if (sd < 1e-6 * m) exit 1
      printf "%s\t%s\t%s\t%s\t%d\t%s\t%s\t%s\n", g6(wl[1]), g6(wl[2]), g6(id), g6(vn[j]),
             n[j], g6(m), g6(1e3 * sd), g6(1e3 * sd * sqrt(2)) } }' mc.tsv) \
  || die "all samples of a size are equal: mismatch is off (see $RUN)"

# fixture
{
  echo "# generated: do not edit; pfet_01v8 gate-referred mismatch of a diode-connected op-amp input-pair device"
  echo "# command: bash sizing/measure_pair_offset.sh"
  echo "# simulator: $NGVER, one thread (set num_threads=1), ngbehavior=hsa"
  echo "# models: \$PDK_ROOT/sky130A/libs.tech/combined, $CORNER files, MC_MM_SWITCH=1 (as a signoff mismatch sample)"
  echo "# corner: $CORNER"
  echo "# temp_c: $TEMP"
  echo "# id_ua: $ID_UA (|Id| out of the drain, gate tied to drain, source and bulk at $VDD V)"
  echo "# seed: $SEED (.option seed; $SAMPLES instances per size in one ngspice run)"
  printf 'w_um\tl_um\tid_ua\tvsg_nom_v\tsamples\tmean_vsg_v\tsigma_vsg_mv\tsigma_pair_mv\n'
  echo "$TABLE"
} > "$TMP"
keep_fixture

# coefficient A per size
report "coefficient A per size, A = sigma_vsg_mv * sqrt(W L)"
awk -F'\t' '/^[0-9]/ { x = 1 / sqrt($1 * $2); sxy += x * $7; sxx += x * x
  printf "| %s | %s | %s | %s | %s | %.2f |\n", $1 + 0, $2 + 0, $4, $7, $8, $7 / x }
  END { printf "A (least squares through the origin on 1/sqrt(WL)) = %.3f mV*um\n", sxy / sxx }' "$OUT"
report "done in $((SECONDS - START)) s, run folder $RUN"
