# mudqvco

CONFIG := signoff/mudqvco.toml
CORNER ?= tt
PYTHON ?= python3
RUN ?= build/signoff/mudqvco/spec
MISMATCH ?= build/signoff/mudqvco.sim.function/spec
SWEEP ?= build/signoff/mudqvco.sim.tune/spec/tune
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all sim deps test pytest signoff layout merged layout-plot wiring cv rotation rest oxide pushing powerup sweep settle iref mismatch crossings asymmetry views plots model fit cards record-sequence record-mismatch record-samples clean

all: sim

# Function bench at one corner
sim: deps merged
	signoff sim $(CONFIG) function --corner $(CORNER) --samples 0

# Python packages that the tests and plots import
deps:
	$(PYTHON) -m pip install -q numpy pytest matplotlib

# Unit tests, then every sign-off configuration
test: deps pytest signoff

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: merged
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# Drawn core
layout: build/gds/qvco_core.gds

build/gds/qvco_core.gds: layout/qvco_core.py
	mkdir -p build/gds
	$(KLAYOUT) -r layout/qvco_core.py

# Magic's netlist with each schematic instance as one device
# Never a prerequisite of layout: the planted layout fault rebuilds the GDS
# alone, so that lvs, not the merge, meets the faulted layout.
merged: build/merged/qvco_core.spice

build/merged/qvco_core.spice: build/gds/qvco_core.gds scripts/merge_fingers.py design/qvco_core.spice layout/extract.toml
	signoff extract layout/extract.toml qvco_core
	$(PYTHON) scripts/merge_fingers.py design/qvco_core.spice build/extracted/qvco_core.spice $@

layout-plot: deps layout
	$(PYTHON) scripts/plot_layout.py build/gds/qvco_core.gds doc/layout.png

# Tank net wiring from the extracted core
wiring: deps merged
	$(PYTHON) scripts/wiring.py build/merged/qvco_core.spice

# C-V of one tuning capacitor at tt, ss and ff
cv: deps merged
	@for corner in tt ss_cold ff_cold; do \
	  signoff sim $(CONFIG) cv --corner $$corner || exit 1; \
	done

# Small-signal growth of each rotation
rotation: deps merged
	signoff sim $(CONFIG) rotation --corner $(CORNER)

# Tank swing with no kick and with each kick
rest: deps merged
	signoff sim $(CONFIG) rest --corner $(CORNER) --at kick=0,1,2,3

# Oxide and junction stress at both Vtune ends, fast corner, on the schematic core
oxide: deps
	signoff sim signoff/stress.toml oxide --corner ff_cold --at vtune_v=0.1,1.22

# Bias power-up from zero at every locked corner, both iref arrivals
powerup: deps merged
	signoff sim $(CONFIG) powerup --corner tt,ss_hot,ss_cold,ff_cold --at iref_delay_us=0,2

# Supply pushing at fixed Vtune at every locked corner
pushing: deps merged
	signoff sim $(CONFIG) pushing -j 4 --corner tt,ss_hot,ss_cold,ff_cold

# Start-up at ss_hot and the sequence at ff_cold with iref 10 % low and high, outside CI
# The rotation line may miss its rows (reverse growth at 110 uA); make carries on so that
# the sequence, which decides whether I still leads Q, runs too.
iref: deps merged
	signoff sim $(CONFIG) startup --corner ss_hot --at kick=3 --at vtune_step=4 --at iref_ua=90,110
	-signoff sim $(CONFIG) rotation --corner ff_cold --at rotation=-1 --at vtune_step=4 --at iref_ua=90,110 --samples 0
	signoff sim $(CONFIG) sequence --corner ff_cold --at kick=3 --at vtune_step=4 --at iref_ua=90,110 --samples 0

# Tune bench with 25 Vtune levels at every locked corner, outside CI
sweep: deps merged
	signoff sim $(CONFIG) tune -j 4 --corner tt,ss_hot,ss_cold,ff_cold --at tune_levels=25

# Settled frequency against the function bench's reading, outside CI
settle: deps merged
	signoff sim $(CONFIG) settle --corner tt

# Long mismatch run of the function bench, outside CI
mismatch: deps merged
	signoff sim $(CONFIG) function --corner tt --samples 300

# Shortest benches at the crossing corners, outside CI
crossings: deps merged
	signoff sim benches/crossings.toml function
	signoff sim benches/crossings.toml tune
	signoff sim benches/crossings.toml rotation --at rotation=1,-1 --at vtune_step=0,4
	signoff sim benches/crossings.toml sequence --at kick=3 --at vtune_step=0,1,2,3,4

# Rotation growth with the link pairs and resistors swapped, schematic core, outside CI
asymmetry: deps
	$(PYTHON) scripts/asymmetry.py

# Function and tune benches on four netlists of the drawn core, outside CI
views: deps merged
	$(PYTHON) scripts/views.py

# Behavioural model for your own benches
model: build/model/mudqvco.osdi

build/model/mudqvco.osdi: model/mudqvco.va
	mkdir -p build/model
	openvaf model/mudqvco.va -o $@

# Model fit at every corner, outside CI
MODEL_RUN ?= build/signoff/mudqvco.sim.model/spec/model

fit: deps merged
	signoff sim $(CONFIG) model

cards: deps
	$(PYTHON) scripts/records.py cards --model $(MODEL_RUN)

# Long records on the fitted model, against the sign-off run's transistors
record-sequence: deps
	$(PYTHON) scripts/records.py sequence --model $(MODEL_RUN) --run $(RUN)
	$(PYTHON) scripts/plots.py sequence doc/records/sequence_model.csv doc/records/sequence_comparison.csv doc/sequence.png

record-mismatch: deps merged
	$(PYTHON) scripts/records.py mismatch --model $(MODEL_RUN)
	$(PYTHON) scripts/records.py transistors
	$(PYTHON) scripts/plots.py quadrature doc/records/mismatch_model.csv doc/records/mismatch_transistors.csv doc/quadrature.png

# Mismatch samples of the reverse rotation and the kick-3 sequence from a sign-off run
record-samples:
	$(PYTHON) scripts/samples.py doc/records/sequence_mismatch.csv $(RUN)/values.csv

# Datasheet curves from a sign-off run and a mismatch run
plots: deps
	$(PYTHON) scripts/plots.py tuning $(RUN)/tune doc/tuning.png
	$(PYTHON) scripts/plots.py kvco $(SWEEP) doc/kvco.png --suffix _tune_levels_25.0
	$(PYTHON) scripts/plots.py startup $(RUN)/startup doc/startup.png --corner ss_hot --steps 0 2 4
	$(PYTHON) scripts/plots.py mismatch $(MISMATCH)/values.csv doc/mismatch.png

clean:
	rm -rf build
