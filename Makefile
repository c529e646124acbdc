CONFIG := signoff/ovedsm.toml
CORE := signoff/ovedsm_int1.toml
SIM := signoff sim $(CONFIG)
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27

BENCHES := switch sampler ota1 settle loops comparator clocks modulator

# a process maps to the locked corner that carries its resistor and capacitor skew
corner_tt := tt
corner_ss := ss_cold
corner_ff := ff_hot
NAMED := $(corner_$(CORNER))

.PHONY: typ corners crossings range power layout mc test measure-test signoff core model model-levels sinc $(addprefix corner-,$(BENCHES))

PACKAGES := build/python-packages.stamp

# Exactly half scale repeats every 8 cycles, so conversion_off_limit_cycle misses
# there and signoff sim exits non-zero. Every other row must still be met.
typ: layout $(PACKAGES)
	@mkdir -p build
	-$(SIM) modulator --corner tt --samples 0 --at input_fs=0.5 > build/typ.log 2>&1
	@cat build/typ.log
	@grep -q "^modulator tt input_fs=0.5: mean=" build/typ.log
	@! grep "^row .*\(missed\|not measured\)" build/typ.log | grep -v "^row conversion_off_limit_cycle, missed"

corners: $(addprefix corner-,$(BENCHES))

$(addprefix corner-,$(BENCHES)): layout $(PACKAGES)

$(addprefix corner-,$(BENCHES)): corner-%:
	@if [ -z "$(NAMED)" ]; then \
	  echo "make corners: unknown corner '$(CORNER)' (use tt, ss or ff)" >&2; exit 2; fi
	$(SIM) $* --corner $(NAMED) --samples 0 --at vdd=$(VDD) --at temp=$(TEMP)

# each block's shortest benches once at the crossings of the specification's ranges
CROSSINGS := ss_cold_high ff_hot_low ff_cold_low ss_passives_low ff_passives_high
CROSSING_BENCHES := switch sampler ota1 settle loops comparator clocks
CROSSING_RUNS := $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(corner).$(bench).log))

crossings: $(CROSSING_RUNS)
	@grep -h -v "^Not a sign-off" $(CROSSING_RUNS)
	@! grep -l "^row .*\(missed\|not measured\)" $(CROSSING_RUNS)

# a run that misses a row still leaves its log; one that prints no figures failed
build/crossings/%.log: layout $(PACKAGES)
	@mkdir -p $(dir $@)
	signoff sim runs/crossings.toml $(word 2,$(subst ., ,$*)) --corner $(word 1,$(subst ., ,$*)) \
	  --samples 0 --out build/crossings/$* > $@.part 2>&1; \
	  if grep -q "^$(word 2,$(subst ., ,$*)) $(word 1,$(subst ., ,$*))[ :]" $@.part; then \
	  mv $@.part $@; else cat $@.part; exit 1; fi

# the range bench at ss_hot from half to 0.95 of full scale, each run converting
# +level then -level; a run that fails leaves its log too, and make range fails on a
# level whose log has no figures
RANGE_LEVELS := 0.5 0.6 0.7 0.8 0.9 0.95
RANGE_RUNS := $(foreach level,$(RANGE_LEVELS),build/range/$(level).log)

range: $(RANGE_RUNS)
	@grep -h "^range ss_hot" $(RANGE_RUNS)
	@for log in $(RANGE_RUNS); do grep -q "^range ss_hot .*: startup_us=" $$log || { echo "$$log: no figures" >&2; exit 1; }; done

build/range/%.log: layout $(PACKAGES)
	@mkdir -p $(dir $@)
	-signoff sim $(CONFIG) range --corner ss_hot --samples 0 --at input_fs=$* --out build/range/$* > $@.part 2>&1
	@mv $@.part $@

# power of each block at tt over the modulator bench's window
power: layout $(PACKAGES)
	signoff sim runs/power_split.toml power_split --corner tt --samples 0 --out build/power

$(PACKAGES): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p $(dir $@) && touch $@

# drawn cells, written by the layout script, and their current-density table,
# which fails on a path over the kit's limit at 125 C
layout:
	$(KLAYOUT_PYTHON) layout/ovedsm_int1.py
	$(KLAYOUT_PYTHON) doc/current_density.py > build/gds/current_density.rst

# every row with mismatch samples
mc: layout $(PACKAGES)
	$(SIM) comparator --corner ss_cold --samples 100
	$(SIM) modulator --corner tt --samples 8

test: measure-test signoff

measure-test: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

signoff: layout $(PACKAGES)
	@echo "open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	signoff run $(CONFIG)
	signoff run $(CORE)

core: layout $(PACKAGES)
	signoff run $(CORE)

# the model at one locked corner, with its parameters, SNDR and spectrum
# signoff sim exits non-zero for the unmet stretch row, so the run is judged by
# the files it leaves, which the bench writes only once every fit has succeeded
MODEL_CONFIG ?= $(CONFIG)
MODEL_CORNERS := tt ss_cold ss_hot ff_hot
MODEL_OUT = build/model/$(CORNER)
MODEL_RUN = $(MODEL_OUT)/spec/model/$(CORNER)

model: layout $(PACKAGES)
	@case " $(MODEL_CORNERS) " in *" $(CORNER) "*) ;; *) \
	  echo "make model: unknown corner '$(CORNER)' (use $(MODEL_CORNERS))" >&2; exit 2;; esac
	rm -rf $(MODEL_OUT)
	-signoff sim $(MODEL_CONFIG) model --corner $(CORNER) --samples 0 --out $(MODEL_OUT)
	$(PYTHON) -m measure.model report $(MODEL_RUN) build/model/spectrum_$(CORNER).png

# the model bench again, then SNDR against the tone's level on its parameters
model-levels: model
	$(PYTHON) -m measure.model levels $(MODEL_RUN) > build/model/levels_$(CORNER).txt.part
	@mv build/model/levels_$(CORNER).txt.part build/model/levels_$(CORNER).txt
	@cat build/model/levels_$(CORNER).txt

# the decimator's testbench in Icarus, then its OpenROAD flow with the slacks
sinc: $(PACKAGES)
	$(SIM) sinc_rtl --corner tt --out build/sinc/rtl
	$(SIM) sinc_flow --corner tt --out build/sinc/flow
