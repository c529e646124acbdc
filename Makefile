CONFIG := signoff/ovedsm.toml
SIM := signoff sim $(CONFIG)
PYTHON ?= python3
# the layout script needs the klayout module, which the EDA install's python has
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27

BENCHES := switch sampler ota1 settle loops comparator clocks modulator

# a process maps to the locked corner that carries its resistor and capacitor skew
corner_tt := tt
corner_ss := ss_cold
corner_ff := ff_hot
NAMED := $(corner_$(CORNER))

.PHONY: typ corners crossings mc test measure-test signoff layout core model sinc $(addprefix corner-,$(BENCHES))

PACKAGES := build/python-packages.stamp

typ: $(PACKAGES)
	$(SIM) modulator --corner tt

corners: $(addprefix corner-,$(BENCHES))

$(addprefix corner-,$(BENCHES)): $(PACKAGES)

$(addprefix corner-,$(BENCHES)): corner-%:
	@if [ -z "$(NAMED)" ]; then \
	  echo "make corners: unknown corner '$(CORNER)' (use tt, ss or ff)" >&2; exit 2; fi
	$(SIM) $* --corner $(NAMED) --samples 0 --at vdd=$(VDD) --at temp=$(TEMP)

# each block's shortest benches once at the crossings of the specification's ranges
CROSSINGS := ss_cold_high ff_hot_low ff_cold_low ss_passives_low ff_passives_high
CROSSING_BENCHES := switch sampler ota1 settle loops comparator clocks
CROSSING_RUNS := $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(corner).$(bench).log))

crossings: $(CROSSING_RUNS)
	@grep -h "^row" $(CROSSING_RUNS)

build/crossings/%.log: $(PACKAGES)
	@mkdir -p $(dir $@)
	signoff sim corners/crossings.toml $(word 2,$(subst ., ,$*)) --corner $(word 1,$(subst ., ,$*)) \
	  --samples 0 --out build/crossings/$* > $@.part 2>&1; status=$$?; \
	  grep -q "^row" $@.part || status=1; \
	  if [ $$status -eq 0 ]; then mv $@.part $@; else mv $@.part $@.failed; cat $@.failed; exit 1; fi

$(PACKAGES): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p $(dir $@) && touch $@

mc:
	$(SIM) comparator --corner ss_cold --samples 100

test: measure-test signoff

measure-test: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

signoff: layout
	@echo "open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	signoff run $(CONFIG)

# build/gds/ovedsm_int1.gds with its cells ovedsm_bootswitch and ovedsm_ota1 written apart
layout:
	$(LAYOUT_PYTHON) layout/ovedsm_int1.py

core: layout
	signoff run signoff/ovedsm_int1.toml

model sinc:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2
	@exit 1
