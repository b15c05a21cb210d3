# clockgen: benches, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/clockgen.toml
CORNER ?= tt
export PYTHONPATH := $(CURDIR)

.PHONY: setup lock test pytest signoff ring loop model crossings model-params logic equalizer equalizer-rails equalizer-enable band-hold band-hold-gains loop-full spread spread-long spread-dvvc bench plots clean chgtol settle-step prerun-step loop-open pump-seeds preset-check

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# main job: the typical-corner lock
lock: setup
	signoff sim $(CONFIG) loop --corner tt

test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "== signoff/pending"; grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'
	signoff run $(CONFIG)

ring model:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the ring and model benches at every crossing of the supply and
# temperature ranges, for each process corner
crossings:
	signoff sim $(CONFIG) ring model --corner tt,ss,ff --at temp=-40,125 --at vdd=0.665,0.735 --out build/sim/crossings

# The loop's rows are set at N = 8, so another divide ratio runs the script
# outside signoff.
N ?= 8
loop:
ifeq ($(N),8)
	signoff sim $(CONFIG) loop --corner $(CORNER) --out build/sim/loop_$(CORNER)
else
	$(PYTHON) -m clockgen.loopbench loop --corner $(CORNER) --divide $(N)
endif

# the logic bench's plant parameters, one corner after the other
model-params:
	for corner in tt ss ff; do \
	  $(PYTHON) -m clockgen.modelbench --corner $$corner --write tests/cases/model_params_$$corner.json || exit 1; \
	done

# the preset path from each rail on transistors beside the plant, and the
# first count after three preset waits
preset-check:
	$(PYTHON) -m clockgen.modelbench --preset-check --corner $(CORNER) --waits 16,192,256

# control logic: Icarus reset test and the cocotb bench, no corners
logic:
	$(PYTHON) -m clockgen.logicbench

# one-off runs, recorded in doc/
equalizer:
	$(PYTHON) -m clockgen.deck benches/equalizer.sp --corner $(CORNER)

# the integrators started at each rail just after the enable
equalizer-rails:
	$(PYTHON) -m clockgen.deck benches/equalizer.sp --corner $(CORNER) --set rail=0.1 --out build/bench/equalizer/rail_low_$(CORNER)
	$(PYTHON) -m clockgen.deck benches/equalizer.sp --corner $(CORNER) --set rail=0.6 --out build/bench/equalizer/rail_high_$(CORNER)

# the equalizer's reset and enable on source-driven pulses
equalizer-enable:
	$(PYTHON) -m clockgen.deck benches/eq_enable.sp --corner $(CORNER)

band-hold:
	$(PYTHON) -m clockgen.bandhold --corner $(CORNER)

# both gains, the slow path and its loop figures at the 5 GHz lock point
band-hold-gains:
	$(PYTHON) -m clockgen.bandhold gains --corner $(CORNER)

loop-full:
	$(PYTHON) -m clockgen.loopbench full --corner $(CORNER) --divide $(N)

# the transistor runs at the bench's charge tolerance and at a looser one
chgtol:
	$(PYTHON) -m clockgen.loopbench chgtol --corner $(CORNER) --divide $(N)

# the behavioural settling run at its largest step and at finer and coarser ones
settle-step:
	$(PYTHON) -m clockgen.loopbench settle-step --corner $(CORNER) --divide $(N) --steps 2e-12,4e-12,12e-12,20e-12

# the pre-run at its own settings and at the transistor runs' fine ones
prerun-step:
	$(PYTHON) -m clockgen.loopbench prerun-step --corner $(CORNER) --divide $(N)

# the pre-run's open loop over 24 equalizer updates
loop-open:
	$(PYTHON) -m clockgen.loopbench open --corner $(CORNER) --divide $(N) --updates 24

# pump current over ten fixed mismatch seeds
pump-seeds:
	$(PYTHON) -m clockgen.pumpseeds --corner $(CORNER) --jobs 2

# the spread bench with mismatch, its 40-update settling run and the DVVC offsets
spread:
	$(PYTHON) -m clockgen.spread --corner $(CORNER)

spread-long:
	$(PYTHON) -m clockgen.spread --corner $(CORNER) --cases on --updates 40 --out build/spread/long_$(CORNER)

spread-dvvc:
	$(PYTHON) -m clockgen.spread --corner $(CORNER) --dvvc-offsets --out build/spread/dvvc_$(CORNER)

bench:
	$(PYTHON) -m clockgen.deck benches/$(B).sp --corner $(CORNER)

plots:
	MPLCONFIGDIR=$$(mktemp -d) $(PYTHON) -m clockgen.plots

clean:
	rm -rf build
