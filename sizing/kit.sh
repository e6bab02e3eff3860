# Kit, run folder and model header of the mismatch scripts

die() { echo "$SCRIPT: $*" >&2; exit 1; }
report() { echo "$SCRIPT: $*"; }

# tools and kit
command -v ngspice >/dev/null 2>&1 || die "ngspice is not on PATH"
# the kit's place on these machines, as signoff assumes it
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
KIT=$PDK_ROOT/sky130A/libs.tech/combined
[ -f "$KIT/sky130.lib.spice" ] || die "no \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
NGVER=$(ngspice -v 2>&1 | grep -o -m1 'ngspice-[0-9][0-9.]*' || true)
[ -n "$NGVER" ] || die "cannot read the ngspice version"

# run folder: $1 the fixture, $2 the folder's prefix
open_run() {
  HERE=$(cd "$(dirname "$0")" && pwd)
  OUT=$HERE/$1
  TMP=$OUT.tmp.$$
  trap 'rm -f "$TMP"' EXIT
  RUN=$(mktemp -d -t "$2.XXXXXX")
  cd "$RUN"
  printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10\n' > .spiceinit
  START=$SECONDS
}

# fixture: replaced only when its bytes change, so that make rebuilds nothing after a rerun
keep_fixture() {
  if cmp -s "$TMP" "$OUT"; then
    rm -f "$TMP"
    report "sizing/$(basename "$OUT") is unchanged, byte for byte"
  else
    mv "$TMP" "$OUT"
    report "sizing/$(basename "$OUT") changed"
  fi
}

# model header of a signoff mismatch sample
models() {  # $1: MC_MM_SWITCH
  local p=".param MC_MM_SWITCH=$1
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1"
  echo "$p"
  for f in continuous/parameters_fet_$CORNER continuous/parameters_res_nom \
           continuous/parameters_cap_nom continuous/models_global continuous/models_fet \
           continuous/models_bjt continuous/models_diodes continuous/models_resistors \
           continuous/models_capacitors corners/$CORNER corners/$CORNER/specialized_cells \
           rescap/res_typical__cap_typical rescap/res_typical__cap_typical__lin; do
    echo ".include $KIT/$f.spice"
  done
  echo ".option seed=$SEED"
  echo ".temp $TEMP"
  echo "$p"
}

# run one deck
simulate() {  # $1: deck
  ngspice -b "$1" > "${1%.sp}.log" 2>&1 || die "ngspice failed on $1 (see $RUN)"
  if grep -qiE '^ *(error|fatal)' "${1%.sp}.log"; then die "ngspice error in ${1%.sp}.log (see $RUN)"; fi
}
