# eisen-loom: build every layout and netlist from source, sign them off, run the benches.
#   make all                 every cell's SPICE, GDS and LEF under build/
#   make drc lvs pex         those signoff checks of signoff/prims.toml (signoff run --only)
#   make bench CORNER=ff     each bench at the corners of a process (ff -> ff_cold ff_hot), or one corner
#   make mc N=40             the unit current over N mismatch samples, against the sizing's prediction
#   make check               the tests, then the whole signoff run, then the sizing comparison
SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

CARGO  ?= cargo
BIN    := target/release/eisen-loom
CONF   := signoff/prims.toml
BENCHES := isrc_dc isrc_rout
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
CORNER ?= tt
N      ?= 40

SRC := Cargo.toml Cargo.lock $(shell find src -name '*.rs')

.PHONY: all drc lvs pex corners bench mc check test signoff sizing-check clean

all: build/isrc_cas/isrc_cas.gds build/mos_nf4/mos_nf4.gds

$(BIN): $(SRC)
	$(CARGO) build --release --locked

build/isrc_cas/isrc_cas.gds: $(BIN) sizing/nfet_01v8_mismatch.tsv
	$(BIN) prim isrc --out build/isrc_cas

build/mos_nf4/mos_nf4.gds: $(BIN)
	$(BIN) prim mos --w 2 --l 0.5 --nf 4 --name mos_nf4 --out build/mos_nf4

drc lvs pex: all
	signoff run $(CONF) --only $@

# A process name stands for its corners; any other word is an error (design-review R5).
corners = $(strip $(if $(filter $(1),$(CORNERS)),$(1),$(if $(filter $(1),ss ff),$(1)_cold $(1)_hot,)))

corner-list = cs="$(call corners,$(CORNER))"; \
	if [ -z "$$cs" ] || [ "$$(wc -w <<< "$(CORNER)")" != 1 ]; then echo "error: CORNER=$(CORNER): allowed are $(CORNERS), or ss or ff for both temperatures" >&2; exit 2; fi

# Prints the corners that CORNER stands for (what bench runs), or fails with one line.
corners:
	@$(corner-list); echo "$$cs"

bench: all
	@$(corner-list); \
	for c in $$cs; do for b in $(BENCHES); do \
	  echo "== $$b at $$c"; signoff sim $(CONF) $$b --corner $$c; \
	done; done

mc: all
	@case "$(N)" in ''|*[!0-9]*) echo "error: N=$(N): a whole number of samples" >&2; exit 2;; esac
	signoff sim $(CONF) isrc_dc --corner tt --samples $(N) | tee build/mc_isrc_dc.txt
	$(BIN) sizing compare --from build/mc_isrc_dc.txt --row iu_sigma

test:
	$(CARGO) test --release --locked

signoff: all
	signoff run $(CONF)

# The sizing's predicted sigma against the 40-sample mismatch row of the last signoff run
# (a missing report fails).
sizing-check: $(BIN)
	$(BIN) sizing compare --from build/signoff/prims/report.json --row iu_sigma

# Each stage of check is timed into build/stage-times.txt (printed by .ci/run).
timed = t=$$(date +%s); $(2); echo "stage $(1): $$(( $$(date +%s) - t )) s" | tee -a build/stage-times.txt

check:
	@mkdir -p build; : > build/stage-times.txt
	@$(call timed,cargo-test,$(MAKE) --no-print-directory test)
	@$(call timed,views,$(MAKE) --no-print-directory all)
	@$(call timed,signoff-prims,$(MAKE) --no-print-directory signoff)
	@$(call timed,sizing-check,$(MAKE) --no-print-directory sizing-check)

clean:
	rm -rf build
