# ==============================================================================
# Makefile               Build, test and sign-off of LYSRO
# ==============================================================================

PYTHON ?= python3
DESIGN ?= designs/rosc7.toml
BUILD  ?= build
RING   ?= lysro_ring7

# Third-party packages of pyproject.toml. The package itself runs from the
# tree and is never installed, because signoff's fault copies must run their
# own patched sources.
PACKAGES = numpy scipy klayout pytest

# Print a stage's name and its wall time, and keep its exit status
define timed
	@echo "--- $(1)"; start=$$(date +%s); $(2); status=$$?; \
	echo "--- $(1): $$(( $$(date +%s) - start )) s"; exit $$status
endef

.PHONY: all deps netlist layout views build publish ring check-guard pytest \
        signoff signoff-rosc signoff-adc pending test clean

all: build

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

deps: $(BUILD)/.deps

$(BUILD)/.deps: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)
	@mkdir -p $(BUILD) && touch $@

netlist: deps
	$(PYTHON) -m lysro netlist $(DESIGN) --build $(BUILD)

layout: deps
	$(PYTHON) -m lysro layout $(DESIGN) --build $(BUILD)

views: layout
	$(PYTHON) -m lysro views $(DESIGN) --build $(BUILD)

build: netlist views

# Copies the built SPICE, LEF and symbol views over the committed ones
publish: build
	$(PYTHON) -m lysro publish $(DESIGN) --build $(BUILD)

# Extracted ring alone at TT and 1.0 V
ring: build
	signoff sim signoff/rosc.toml ring --corner tt

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

check-guard: layout
	$(PYTHON) -m lysro.checks.guard_ring $(BUILD)/gds/$(RING).gds --cell $(RING)

pytest: deps
	$(PYTHON) -m pytest -q

signoff-rosc: build
	signoff run signoff/rosc.toml

signoff-adc: build
	signoff run signoff/adc.toml

signoff: signoff-rosc signoff-adc

pending:
	@echo "--- signoff/pending"; grep -vE '^[[:space:]]*(#|$$)' signoff/pending

test:
	$(call timed,install,$(MAKE) --no-print-directory deps)
	$(call timed,build,$(MAKE) --no-print-directory build)
	$(call timed,guard ring check,$(MAKE) --no-print-directory check-guard)
	$(call timed,pytest,$(MAKE) --no-print-directory pytest)
	$(call timed,signoff rosc,$(MAKE) --no-print-directory signoff-rosc)
	$(call timed,signoff adc,$(MAKE) --no-print-directory signoff-adc)
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf $(BUILD)
