# putratio: build, main job and tests

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/putratio.toml
CONFIG4 := signoff/putratio4.toml

.PHONY: all typical typical4 test signoff crossings crossings4 supply-split linearity budget plots clean

all: rtl gmid layout

include rtl/rtl.mk
include tools/tools.mk
include layout/layout.mk

# MAIN JOB AT TYPICAL
# the whole chain with the logic at tt, printing the results table
typical: all
	$(SIGNOFF) sim $(CONFIG) chain --corner tt
	@cat build/signoff/putratio.sim.chain/spec/table.md

# FOUR CHANNELS AT TYPICAL
# putratio4's chain, the four channels calibrated in parallel by the logic
typical4: all
	$(SIGNOFF) sim $(CONFIG4) chain4 --corner tt
	@cat build/signoff/putratio4.sim.chain4/spec/table.md

# WHOLE SIGN-OFF
signoff: all
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run $(CONFIG4)

# CORNER CROSSINGS
# each block's shortest testbench, and the loop benches, at the crossings of the
# supply, temperature and passive ranges; outside CI, signoff's own lines in
# build/crossings/summary.txt
CROSSING_CORNERS := ss_cold_hv ff_hot_lv ss_cold_rc_low ff_hot_rc_high
CROSSING_BENCHES := idd dac comparator startup step ripple headroom stability
crossings: all
	@rm -rf build/crossings && mkdir -p build/crossings
	@for corner in $(CROSSING_CORNERS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    $(SIGNOFF) sim tools/crossings.toml $$bench --corner $$corner --out build/crossings/$$corner.$$bench \
	      2>&1 | tee -a build/crossings/summary.txt; \
	  done; \
	done

# CORNER CROSSINGS OF THE FOUR-CHANNEL PARTS
# the splitter and the four channels' shortest testbenches at the same crossings
CROSSING4_BENCHES := idd4 split cross4
crossings4: all
	@rm -rf build/crossings4 && mkdir -p build/crossings4
	@for corner in $(CROSSING_CORNERS); do \
	  for bench in $(CROSSING4_BENCHES); do \
	    $(SIGNOFF) sim tools/crossings4.toml $$bench --corner $$corner --out build/crossings4/$$corner.$$bench \
	      2>&1 | tee -a build/crossings4/summary.txt; \
	  done; \
	done

# SUPPLY REJECTION PER BLOCK
# each top-level block rippled alone at (10, 5, 5); a design aid, not part of sign-off
SPLIT_CORNERS ?= tt ss_cold ff_hot
supply-split:
	$(PYTHON) benches/supply_split.py $(SPLIT_CORNERS)

# MODEL LINEARITY
# the model bench at each corner, then its error over Ix, Iy and Iw before and
# after trim, in build/linearity/linearity.csv and summary.csv
LINEARITY_CORNERS := tt ss_cold ff_hot
linearity: all
	@rm -rf build/linearity && mkdir -p build/linearity
	@for corner in $(LINEARITY_CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) model --corner $$corner --out build/linearity/$$corner || exit 1; \
	done
	$(PYTHON) model/linearity.py build/linearity

# MISMATCH BUDGET
# the model's first-order mismatch shares by device group, before and after trim,
# at each corner of the whole run in build/signoff/putratio, as one table
budget:
	$(PYTHON) model/budget.py --run build/signoff/putratio

# DATASHEET PLOTS
# from build/signoff/putratio and build/linearity into doc/plots, e.g.
# make plots RUN_NAME="signoff run 2026-12-24, commit 1a2b3c4"
plots:
	@test -n "$(RUN_NAME)" || { echo "plots: set RUN_NAME to the name of the sign-off run" >&2; exit 1; }
	$(PYTHON) doc/plots.py --name "$(RUN_NAME)"

# PROJECT TESTS
test: all
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
