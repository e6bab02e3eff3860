# eisen-loom flows
SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

CARGO   ?= cargo
BIN     := target/release/eisen-loom
CONF    := signoff/prims.toml
XCONF   := signoff/prims-crossings.toml
BENCHES := isrc_dc isrc_rout
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
CROSSINGS := $(shell sed -n 's/^name = "\(x_[a-z_]*\)"$$/\1/p' signoff/crossings.toml)
CORNER  ?= tt
N       ?= 40

SRC := Cargo.toml Cargo.lock $(shell find src -name '*.rs')
VIEWS := build/isrc_cas/isrc_cas.gds build/isrc_cas_2x2/isrc_cas_2x2.gds build/mos_nf4/mos_nf4.gds build/mos_min/mos_min.gds

.PHONY: all drc lvs pex corners bench crossings mc check test signoff sizing-check clean

all: $(VIEWS)

$(BIN): $(SRC)
	$(CARGO) build --release --locked

# views
build/isrc_cas/isrc_cas.gds: $(BIN) sizing/nfet_01v8_mismatch.tsv
	$(BIN) prim isrc --out build/isrc_cas

build/isrc_cas_2x2/isrc_cas_2x2.gds: $(BIN) sizing/nfet_01v8_mismatch.tsv
	$(BIN) prim isrc --tile 2x2 --out build/isrc_cas_2x2

build/mos_nf4/mos_nf4.gds: $(BIN)
	$(BIN) prim mos --w 2 --l 0.5 --nf 4 --name mos_nf4 --out build/mos_nf4

build/mos_min/mos_min.gds: $(BIN)
	$(BIN) prim mos --w 0.42 --l 0.15 --nf 1 --name mos_min --out build/mos_min

drc lvs pex: all
	signoff run $(CONF) --only $@

# A process name stands for both of its corners; any other word is an error.
corners = $(strip $(if $(filter $(1),$(CORNERS)),$(1),$(if $(filter $(1),ss ff),$(1)_cold $(1)_hot,)))

corner-list = chosen="$(call corners,$(CORNER))"; \
	if [ -z "$$chosen" ] || [ "$$(wc -w <<< "$(CORNER)")" != 1 ]; then echo "error: CORNER=$(CORNER): allowed are $(CORNERS), or ss or ff for both temperatures" >&2; exit 2; fi

# corners that CORNER stands for
corners:
	@$(corner-list); echo "$$chosen"

bench: all
	@$(corner-list); \
	for corner in $$chosen; do for bench in $(BENCHES); do \
	  echo "== $$bench at $$corner"; signoff sim $(CONF) $$bench --corner $$corner; \
	done; done

# crossing corners, outside check
# Run every crossing before failing, so that one missed row hides none of the others.
crossings: all
	@mkdir -p build
	@{ failed=; \
	for corner in $(CROSSINGS); do for bench in $(BENCHES) isrc_margin; do \
	  netlist=; if [ $$bench = isrc_margin ]; then netlist=--schematic; fi; \
	  echo "== $$bench at $$corner$${netlist:+, schematic}"; \
	  signoff sim $(XCONF) $$bench --corner $$corner $$netlist || failed="$$failed $$bench@$$corner"; \
	done; done; \
	if [ -n "$$failed" ]; then echo "error: failed:$$failed" >&2; exit 1; fi; \
	} 2>&1 | tee build/crossings.txt

mc: all
	@case "$(N)" in ''|*[!0-9]*) echo "error: N=$(N): a whole number of samples" >&2; exit 2;; esac
	signoff sim $(CONF) isrc_dc --corner tt --samples $(N) | tee build/mc_isrc_dc.txt
	$(BIN) sizing compare --from build/mc_isrc_dc.txt --row iu_sigma

test:
	$(CARGO) test --release --locked

signoff: all
	signoff run $(CONF)

# sizing against the last signoff run's mismatch row; a missing report fails
sizing-check: $(BIN)
	$(BIN) sizing compare --from build/signoff/prims/report.json --row iu_sigma

# stage times into build/stage-times.txt
timed = start=$$(date +%s); $(2); echo "stage $(1): $$(( $$(date +%s) - start )) s" | tee -a build/stage-times.txt

check:
	@mkdir -p build; : > build/stage-times.txt
	@$(call timed,cargo-test,$(MAKE) --no-print-directory test)
	@$(call timed,views,$(MAKE) --no-print-directory all)
	@$(call timed,signoff-prims,$(MAKE) --no-print-directory signoff)
	@$(call timed,sizing-check,$(MAKE) --no-print-directory sizing-check)

clean:
	rm -rf build
