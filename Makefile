# ==============================================================================
# Makefile               Build, test and sign-off of LYSRO
# ==============================================================================

PYTHON ?= python3
DESIGN ?= designs/rosc7.toml
BUILD  ?= build
RING   ?= lysro_ring7
TOP    ?= lysro_rosc

# Third-party packages of pyproject.toml. The package itself runs from the
# tree and is never installed, because signoff's fault copies must run their
# own patched sources.
PACKAGES = numpy scipy klayout matplotlib pytest

# Print a stage's name and its wall time, and keep its exit status
define timed
	@echo "--- $(1)"; start=$$(date +%s); $(2); status=$$?; \
	echo "--- $(1): $$(( $$(date +%s) - start )) s"; exit $$status
endef

ADC    ?= designs/adc8.toml

NAME   := $(basename $(notdir $(DESIGN)))
SIZES  := $(BUILD)/$(NAME)/sizes.json
SIZER  := lysro/sizer.py lysro/devices.py lysro/equations.py lysro/ngspice.py \
          lysro/netlist.py lysro/design.py lysro/layout/mos.py lysro/regulator.py \
          lysro/passives.py signoff/rosc.limits.toml
ADC_SIZES := $(BUILD)/$(basename $(notdir $(ADC)))/sizes.json
ADC_SIZER := lysro/adc_design.py lysro/adc_sizer.py lysro/adc_netlist.py lysro/design.py \
             lysro/netlist.py lysro/ngspice.py lysro/passives.py lysro/mismatch.py \
             lysro/equations.py signoff/adc.limits.toml

.PHONY: all deps size netlist layout views build adc simulate publish ring check-guard \
        check-antenna check-capm check-mc check-ring-clock check-ring-clock-extracted adc-corners mc drift spread budget check-mismatch check-sizer check-sizer-extracted sizer-corners check-psrr crossings settling pytest \
        signoff signoff-rosc signoff-adc signoff-adc-start signoff-adc-wait pending test clean

all: build simulate

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

deps: $(BUILD)/.deps

$(BUILD)/.deps: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)
	@mkdir -p $(BUILD) && touch $@

# Sizes are derived again whenever the design file or the sizer changes
size: $(SIZES)

$(SIZES): $(DESIGN) $(SIZER) $(BUILD)/.deps
	$(PYTHON) -m lysro size $(DESIGN) --build $(BUILD)

netlist: size
	$(PYTHON) -m lysro netlist $(DESIGN) --build $(BUILD)

layout: size
	$(PYTHON) -m lysro layout $(DESIGN) --build $(BUILD)

views: layout
	$(PYTHON) -m lysro views $(DESIGN) --build $(BUILD)

# The converter is sized again whenever its design file or sizer changes
$(ADC_SIZES): $(ADC) $(ADC_SIZER) $(BUILD)/.deps
	$(PYTHON) -m lysro size $(ADC) --build $(BUILD)

adc: $(ADC_SIZES)
	$(PYTHON) -m lysro build $(ADC) --build $(BUILD)

build: netlist views adc

# Schematic ring at TT against the sizer's prediction
simulate: build
	$(PYTHON) -m lysro simulate $(DESIGN) --build $(BUILD)

# Copies the built SPICE, LEF and symbol views over the committed ones
publish: build
	$(PYTHON) -m lysro publish $(DESIGN) --build $(BUILD)
	$(PYTHON) -m lysro publish $(ADC) --build $(BUILD)

# Extracted ring alone at TT and 1.0 V
ring: build
	signoff sim signoff/rosc.toml ring --corner tt

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

# The ring alone, then the ring's guard ring inside the top cell, tied to the
# top cell's VSS pin. The regulator beside the ring has devices outside any
# ring, so the top cell is checked around the ring only.
check-guard: layout
	$(PYTHON) -m lysro.checks.guard_ring $(BUILD)/gds/$(RING).gds --cell $(RING)
	$(PYTHON) -m lysro.checks.guard_ring $(BUILD)/gds/$(TOP).gds --cell $(TOP) --around $(RING)

# Magic's antenna rules on every laid-out cell. The shell expands the list
# after the layout is drawn, and an empty list is passed on as a missing file.
check-antenna: layout
	$(PYTHON) -m lysro.checks.antenna $(BUILD)/gds/*.gds --build $(BUILD)

# capm.10, which neither the kit's KLayout deck nor Magic's rules check, on
# every laid-out cell
check-capm: layout
	$(PYTHON) -m lysro.checks.capm $(BUILD)/gds/*.gds

# The specification's count of Monte Carlo samples that oscillate within the
# spread of the mean, read from the mc bench's runs of signoff's last rosc run
check-mc:
	$(PYTHON) -m lysro.checks.mc_count $(BUILD)/signoff/rosc/report.json

# More samples of the mc bench than CI runs, at ss_cold and tt, with their
# count, spread and worst sample and a histogram of each corner. Outside CI:
# 300 samples take about 6 core-hours.
SAMPLES    ?= 300
MC_CORNERS ?= ss_cold,tt
JOBS       ?= $(shell nproc)
mc: build
	signoff sim -j $(JOBS) signoff/rosc.toml mc --corner $(MC_CORNERS) --samples $(SAMPLES) \
	    --out $(BUILD)/mc
	$(PYTHON) -m lysro.checks.mc_stats $(BUILD)/mc --corner $(MC_CORNERS) --samples $(SAMPLES) \
	    --png $(BUILD)/mc

# osc, line, psrr and loop at the corners of both temperature ends on the
# extracted netlists, then again on copies whose xhigh_po bodies carry the
# kit's tc1 and tc2, which ngspice drops. Outside CI. The nominal run goes on
# when a row misses, because the study reports both.
DRIFT_CORNERS = $(shell $(PYTHON) -m lysro.drift --corners)
drift: build
	signoff sim -j $(JOBS) signoff/rosc.toml $(BENCHES) --corner $(DRIFT_CORNERS) \
	    --out $(BUILD)/drift/nominal || echo "drift: a row missed on the nominal netlists"
	$(PYTHON) -m lysro.drift $(BUILD)/drift/nominal --out $(BUILD)/drift \
	    --benches $(subst $(space),$(comma),$(strip $(BENCHES))) -j $(JOBS)

# The frequency spread of make mc's run at ss_cold split into the amplifier's
# offset, the divider's ratio and the ring's own mismatch, outside CI
SPREAD_SUPPLIES = $(shell $(PYTHON) -m lysro.checks.spread --supplies)
spread: netlist
	signoff sim -j $(JOBS) signoff/rosc.toml ring --corner ss_cold --at vdd=$(SPREAD_SUPPLIES) \
	    --out $(BUILD)/spread/sweep
	signoff sim -j $(JOBS) signoff/spread.toml ring --corner ss_cold --out $(BUILD)/spread/ring
	$(PYTHON) -m lysro.checks.spread $(DESIGN) --build $(BUILD) --mc $(BUILD)/mc \
	    --samples $(SAMPLES) --sweep $(BUILD)/spread/sweep --ring $(BUILD)/spread/ring

# Core-minutes of ngspice analysis in the benches and fault reruns of the last
# rosc and adc runs, against the budget of 90 (DR11)
budget:
	$(PYTHON) -m lysro.checks.budget $(BUILD)/signoff/rosc $(BUILD)/signoff/adc

# Sizer prediction against ngspice for rings of 5, 7 and 11 stages
check-sizer: deps
	$(PYTHON) -m lysro.checks.accuracy $(DESIGN) --build $(BUILD)

# The sizer's VREG sigma against Monte Carlo samples of the regulator alone
check-mismatch: netlist
	$(PYTHON) -m lysro.checks.mismatch $(DESIGN) --build $(BUILD)

# The same prediction against the extracted ring of signoff's last run
check-sizer-extracted: size
	$(PYTHON) -m lysro.checks.accuracy $(DESIGN) --build $(BUILD) \
	    --extracted $(BUILD)/signoff/rosc/spec/values.csv

# The ring sized at TT, predicted and simulated at every corner (a score,
# outside CI)
sizer-corners: deps
	$(PYTHON) -m lysro.checks.accuracy $(DESIGN) --build $(BUILD) --corners

# One conversion clocked by the schematic lysro_rosc against one on a digital
# clock at the ring's measured period, outside CI (about a core-minute)
check-ring-clock: build
	$(PYTHON) -m lysro.checks.ring_clock $(ADC) --build $(BUILD)

# The same with the extracted lysro_rosc and lysro_adc in place of their
# schematic cells, outside CI (about 5 core-minutes)
check-ring-clock-extracted: build
	signoff extract signoff/rosc.toml $(TOP)
	signoff extract signoff/adc.toml lysro_adc
	$(PYTHON) -m lysro.checks.ring_clock $(ADC) --build $(BUILD) \
	    --extracted $(BUILD)/extracted/$(TOP).spice --adc $(BUILD)/extracted/lysro_adc.spice

# The conversion bench on the extracted lysro_adc at ss_cold and ff_hot, as
# signoff/adc.toml has it and swept at each corner's own slope, outside CI
# (about 30 core-minutes)
ADC_CORNERS = $(BUILD)/adc_corners
adc-corners: build
	$(PYTHON) -m lysro corners $(ADC) --build $(BUILD)
	signoff sim -j 2 signoff/adc.toml conversion --corner ss_cold,ff_hot \
	    --out $(ADC_CORNERS)/tt_sweep
	signoff sim signoff/adc_corners.toml conversion_ss_cold --corner ss_cold \
	    --out $(ADC_CORNERS)/ss_cold
	signoff sim signoff/adc_corners.toml conversion_ff_hot --corner ff_hot \
	    --out $(ADC_CORNERS)/ff_hot

# AC rejection at 1 MHz against a transient sine with the ring running
check-psrr: build
	$(PYTHON) -m lysro.checks.psrr_transient --build $(BUILD)

# Supply benches at the crossings of the corners, on the extracted netlists.
# Outside CI; the crossings are the corners of signoff/crossings.toml beyond
# rosc.toml. BENCHES=loop runs one bench.
CROSSINGS = $(shell sed -n 's/^name *= *"\(.*\)"/\1/p' signoff/crossings.toml | paste -sd, -)
BENCHES  ?= osc line psrr loop
comma := ,
space := $(subst ,, )

# signoff sim judges every row at each corner it is given, freq_tt too, whose
# specification names tt only. Every bench runs, and the target fails if any
# printed a missed row.
crossings: build
	@missed=""; \
	for bench in $(BENCHES); do \
	    signoff sim signoff/crossings.toml $$bench --corner $(CROSSINGS) || missed="$$missed $$bench"; \
	done; \
	if [ -n "$$missed" ]; then echo "crossings: a row missed in:$$missed"; exit 1; fi

# VREG and the filtered reference after the VIN ramp on the extracted top
# cell, outside CI
settling: build
	signoff sim signoff/settling.toml settling --corner ss_cold,tt

pytest: deps
	$(PYTHON) -m pytest -q

signoff-rosc: build
	signoff run signoff/rosc.toml

signoff-adc: build
	signoff run signoff/adc.toml

signoff: signoff-rosc signoff-adc

# The conversion bench is one ngspice run of about 7 minutes on one core. make
# test starts the adc run beside the checks before the rosc run, which are
# single-threaded and leave a core free on a 2-core machine, and waits for it
# at the end.
ADC_OUT    = $(BUILD)/signoff-adc.out
ADC_STATUS = $(BUILD)/signoff-adc.status

# The run goes straight to signoff, because a second make of the build would
# rewrite the views that the checks beside it read. The wait gives up after
# 720 looks, an hour, in case the run died unreported.
signoff-adc-start: build
	@rm -f $(ADC_OUT) $(ADC_STATUS)
	@( signoff run signoff/adc.toml > $(ADC_OUT) 2>&1; echo $$? > $(ADC_STATUS) ) \
	    < /dev/null > /dev/null 2>&1 &

signoff-adc-wait:
	@looks=0; while [ ! -f $(ADC_STATUS) ] && [ $$looks -lt 720 ]; do \
	    sleep 5; looks=$$((looks + 1)); done
	@cat $(ADC_OUT)
	@[ -f $(ADC_STATUS) ] || { echo "signoff adc: no exit status after 720 looks"; exit 1; }
	@exit $$(cat $(ADC_STATUS))

pending:
	@echo "--- signoff/pending"; grep -vE '^[[:space:]]*(#|$$)' signoff/pending

test:
	$(call timed,install,$(MAKE) --no-print-directory deps)
	$(call timed,build,$(MAKE) --no-print-directory build)
	$(call timed,signoff adc started,$(MAKE) --no-print-directory signoff-adc-start)
	$(call timed,guard ring check,$(MAKE) --no-print-directory check-guard)
	$(call timed,antenna check,$(MAKE) --no-print-directory check-antenna)
	$(call timed,capm check,$(MAKE) --no-print-directory check-capm)
	$(call timed,sizer check,$(MAKE) --no-print-directory check-sizer)
	$(call timed,mismatch check,$(MAKE) --no-print-directory check-mismatch)
	$(call timed,pytest,$(MAKE) --no-print-directory pytest)
	$(call timed,psrr against a transient,$(MAKE) --no-print-directory check-psrr)
	$(call timed,signoff rosc,$(MAKE) --no-print-directory signoff-rosc)
	$(call timed,exact Monte Carlo count,$(MAKE) --no-print-directory check-mc)
	$(call timed,extracted sizer error,$(MAKE) --no-print-directory check-sizer-extracted)
	$(call timed,signoff adc,$(MAKE) --no-print-directory signoff-adc-wait)
	$(call timed,bench budget,$(MAKE) --no-print-directory budget)
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf $(BUILD)
