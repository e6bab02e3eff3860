# eisen-loom flows
SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

# tools of this machine, found from a plain shell with an empty HOME
export RUSTUP_HOME ?= /root/.rustup
export CARGO_HOME ?= $(CURDIR)/.cargo-home
export PDK_ROOT ?= /opt/pdk
export PATH := /root/.cargo/bin:/usr/local/bin:$(PATH)

CARGO   ?= cargo
BIN     := target/release/eisen-loom
CONF    := signoff/prims.toml
XCONF   := signoff/prims-crossings.toml
TXCONF  := signoff/txdac8.toml
TXXCONF := signoff/txdac8-crossings.toml
BENCHES := isrc_dc isrc_rout mirror_dc pair_dc array_dc string_dc gtrim_dc mim_ac mim_min_ac dff_tran
TXBENCHES := dig otrim_dc otrim_step
LOGIC   := inv1 inv2 inv4 nand2 nor2 tg cap1 dff
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
CROSSINGS := $(shell sed -n 's/^name = "\(x_[a-z_]*\)"$$/\1/p' signoff/crossings.toml)
CORNER  ?= tt
N       ?= 40

SRC := Cargo.toml Cargo.lock $(shell find src -name '*.rs')
VIEWS := build/isrc_cas/isrc_cas.gds build/isrc_cas_2x2/isrc_cas_2x2.gds build/mos_nf4/mos_nf4.gds build/mos_min/mos_min.gds \
	build/ring/ring.gds build/pair/pair.gds build/mirror_1to4/mirror_1to4.gds \
	build/array4x4/array4x4.gds build/array16x16/array16x16.gds \
	build/string32/string32.gds build/string32_base234/string32_base234.gds build/mim/mim.gds build/mim_min/mim_min.gds \
	$(foreach kind,$(LOGIC),build/logic_$(kind)/logic_$(kind).gds) build/txdac8_dig/txdac8_dig.gds \
	build/txdac8_otrim/txdac8_otrim.gds

# matched arrays that the library's guard-ring rule reads
RULE_GDS := build/array4x4/array4x4.gds build/array16x16/array16x16.gds build/txdac8_otrim/txdac8_otrim.gds
PYTHON   := $(or $(PYTHON_EXE),python3)

# sizes of the matched cells, shared with the sizing predictions
MIRROR_SIZE := --ratio 1:4 --w 3 --l 12
PAIR_SIZE   := --dev pfet_01v8 --units 4 --w 4 --l 2

.PHONY: all setup cases drc lvs pex corners bench crossings crossings-txdac8 mc rules rules-test study check test signoff signoff-txdac8 sizing-check sizing-compare clean

all: $(VIEWS)

# Rust from Debian where the machine has none; the flow tools and the kit come with the machine
setup:
	@if ! command -v $(CARGO) >/dev/null; then \
	  echo "setup: installing cargo and rustc"; \
	  apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q cargo rustc; \
	fi
	@for tool in signoff ngspice magic netgen klayout; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH or in /usr/local/bin" >&2; exit 1; }; \
	done
	@[ -d "$(PDK_ROOT)/sky130A" ] || { echo "error: $(PDK_ROOT)/sky130A is missing; set PDK_ROOT" >&2; exit 1; }
	@$(PYTHON) -c 'import klayout.db' || { echo "error: $(PYTHON) has no klayout module; set PYTHON_EXE" >&2; exit 1; }

$(BIN): $(SRC) | setup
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

build/ring/ring.gds: $(BIN)
	$(BIN) prim mos --dev pfet_01v8 --w 2 --l 0.5 --nf 2 --ring n --name ring --out build/ring

build/pair/pair.gds: $(BIN)
	$(BIN) prim pair $(PAIR_SIZE) --pattern cc --dummies 1 --ring n --out build/pair

build/mirror_1to4/mirror_1to4.gds: $(BIN)
	$(BIN) prim mirror --dev nfet_01v8 $(MIRROR_SIZE) --pattern abba --dummies 1 --ring p --out build/mirror_1to4

build/array4x4/array4x4.gds: $(BIN) sizing/nfet_01v8_mismatch.tsv
	$(BIN) array unary --rows 4 --cols 4 --order q2-walk --cell isrc_cas --out build/array4x4

build/array16x16/array16x16.gds: $(BIN) sizing/nfet_01v8_mismatch.tsv
	$(BIN) array unary --rows 16 --cols 16 --order q2-walk --cell isrc_cas --out build/array16x16

build/string32/string32.gds: $(BIN)
	$(BIN) prim string --dev res_high_po --taps 32 --out build/string32

build/string32_base234/string32_base234.gds: $(BIN)
	$(BIN) prim string --dev res_high_po --taps 32 --base 234 --out build/string32_base234

build/mim/mim.gds: $(BIN)
	$(BIN) prim mim --c 2p --out build/mim

build/mim_min/mim_min.gds: $(BIN)
	$(BIN) prim mim --c 50f --name mim_min --out build/mim_min

define logic_rule
build/logic_$(1)/logic_$(1).gds: $$(BIN)
	$$(BIN) prim logic --kind $(1) --out build/logic_$(1)
endef
$(foreach kind,$(LOGIC),$(eval $(call logic_rule,$(kind))))

build/txdac8_dig/txdac8_dig.gds: $(BIN)
	$(BIN) dac dig --out build/txdac8_dig

build/txdac8_otrim/txdac8_otrim.gds: $(BIN)
	$(BIN) dac otrim --out build/txdac8_otrim

# the string's committed case, SPICE and LEF (git ignores its GDS)
cases: $(BIN)
	$(BIN) prim string --dev res_high_po --taps 32 --out tests/cases/gtrim

# the library's own layout rules, on the written GDS
rules: $(RULE_GDS)
	$(PYTHON) rules/guard_ring.py $(RULE_GDS)

rules-test:
	$(PYTHON) rules/test_guard_ring.py

# gradient study of the placement orders
study: $(BIN)
	$(BIN) array study --rows 16 --cols 16 --cell isrc_cas

drc lvs pex: all
	signoff run $(CONF) --only $@
	signoff run $(TXCONF) --only $@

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
	done; for bench in $(TXBENCHES); do \
	  echo "== $$bench at $$corner"; signoff sim $(TXCONF) $$bench --corner $$corner; \
	done; done

# crossing corners, outside check
# Run every crossing before judging, so that one missed row hides none of the others.
crossings: all
	@mkdir -p build
	@start=$$(date +%s); \
	for corner in $(CROSSINGS); do for bench in $(BENCHES) isrc_margin; do \
	  netlist=; if [ $$bench = isrc_margin ]; then netlist=--schematic; fi; \
	  echo "== $$bench at $$corner$${netlist:+, schematic}"; \
	  status=0; signoff sim $(XCONF) $$bench --corner $$corner $$netlist || status=$$?; \
	  echo "== exit $$status"; \
	done; done 2>&1 | tee build/crossings.txt; \
	echo "== time $$(( $$(date +%s) - start )) s" >> build/crossings.txt; \
	awk -f signoff/crossings-summary.awk build/crossings.txt | tee build/crossings-summary.txt

# bench dig at every crossing corner, the corners in parallel
JOBS ?= $(shell nproc)
comma := ,
empty :=
space := $(empty) $(empty)
CROSSING_LIST := $(subst $(space),$(comma),$(strip $(CROSSINGS)))
TXCROSS ?= dig otrim_dc
crossings-txdac8: all
	@mkdir -p build
	@start=$$(date +%s); \
	for bench in $(TXCROSS); do \
	  echo "== $$bench at $(CROSSING_LIST)"; \
	  status=0; signoff sim $(TXXCONF) $$bench --corner $(CROSSING_LIST) -j $(JOBS) || status=$$?; \
	  echo "== exit $$status"; \
	done 2>&1 | tee build/crossings-txdac8.txt; \
	echo "== time $$(( $$(date +%s) - start )) s" >> build/crossings-txdac8.txt; \
	awk -f signoff/crossings-summary.awk build/crossings-txdac8.txt | tee build/crossings-txdac8-summary.txt

mc: all
	@case "$(N)" in ''|*[!0-9]*) echo "error: N=$(N): a whole number of samples" >&2; exit 2;; esac
	@for bench in isrc_dc mirror_dc pair_dc array_dc; do \
	  signoff sim $(CONF) $$bench --corner tt --samples $(N) | tee build/mc_$$bench.txt; \
	done
	@signoff sim $(TXCONF) otrim_step --corner tt --samples $(N) | tee build/mc_otrim_step.txt
	@$(MAKE) --no-print-directory sizing-compare UNIT_FROM=build/mc_isrc_dc.txt MIRROR_FROM=build/mc_mirror_dc.txt PAIR_FROM=build/mc_pair_dc.txt ARRAY_FROM=build/mc_array_dc.txt

test:
	$(CARGO) test --release --locked
	$(MAKE) --no-print-directory rules-test

signoff: all
	signoff run $(CONF)

signoff-txdac8: all
	signoff run $(TXCONF)

# sizing against the last signoff run's mismatch rows; a missing report fails
REPORT := build/signoff/prims/report.json
UNIT_FROM ?= $(REPORT)
MIRROR_FROM ?= $(REPORT)
PAIR_FROM ?= $(REPORT)
ARRAY_FROM ?= $(REPORT)

# A comparison listed as miss:sizing:NAME in signoff/pending is reported and does not fail; any
# other error of it, such as a report without the figure, still fails.
# On the signoff report, a listed one that now passes fails, so that its row is dropped; the
# listed miss is about the report's 40 samples, so another run that passes only says so.
compared = if output=$$($(2) 2>&1); then \
	  echo "$$output"; \
	  if grep -q '^miss:sizing:$(1) ' signoff/pending; then \
	    if [ "$(3)" = "$(REPORT)" ]; then echo "error: miss:sizing:$(1) passes now: drop its row" >&2; exit 1; fi; \
	    echo "passes on $(3), listed as miss:sizing:$(1) for the signoff report"; \
	  fi; \
	elif grep -q '^miss:sizing:$(1) ' signoff/pending && grep -q '^error: measured .*, beyond [0-9]* %$$' <<< "$$output"; then \
	  sed 's/^error: /listed miss miss:sizing:$(1): /' <<< "$$output"; \
	else echo "$$output" >&2; exit 1; fi

predicted = $$($(BIN) sizing $(1) | sed -n 's/^$(2) = //p')

sizing-check: sizing-compare

sizing-compare: $(BIN)
	$(BIN) sizing compare --from $(UNIT_FROM) --row iu_sigma
	$(BIN) sizing compare --from $(ARRAY_FROM) --row array_iu_sigma
	@mirror=$(call predicted,mirror $(MIRROR_SIZE),predicted_ratio_sigma_pct); \
	$(call compared,mirror_ratio_sigma,$(BIN) sizing compare --from $(MIRROR_FROM) --row mirror_ratio_sigma --predicted $$mirror,$(MIRROR_FROM))
	@pair=$(call predicted,pair $(PAIR_SIZE),predicted_offset_sigma_mv); \
	$(call compared,pair_offset,$(BIN) sizing compare --from $(PAIR_FROM) --row pair_offset --unit mv --predicted $$pair,$(PAIR_FROM))

# stage times into build/stage-times.txt, with the clock at each stage's start and end
timed = start=$$(date +%s); echo "=== stage $(1) started $$(date +%T)"; \
	status=0; $(2) || status=$$?; \
	echo "stage $(1): $$(( $$(date +%s) - start )) s, ended $$(date +%T), exit $$status" | tee -a build/stage-times.txt; \
	exit $$status

check:
	@mkdir -p build; : > build/stage-times.txt
	@$(call timed,cargo-test,$(MAKE) --no-print-directory test)
	@$(call timed,views,$(MAKE) --no-print-directory all)
	@$(call timed,rules,$(MAKE) --no-print-directory rules)
	@$(call timed,signoff-prims,$(MAKE) --no-print-directory signoff)
	@$(call timed,signoff-txdac8,$(MAKE) --no-print-directory signoff-txdac8)
	@$(call timed,sizing-check,$(MAKE) --no-print-directory sizing-check)

clean:
	rm -rf build
