# Netlists, the compiled controller and the recorded review runs

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := lpf_gm lpf_capbank lpf_bias lpf_ladder lpf_intsw lpf_strongarm
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all netlists rtl clean
all: netlists rtl

netlists: $(NETLISTS)

# xschem leaves the top cell's .subckt lines commented unless top_is_subckt is set
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -o build/cells --tcl 'set top_is_subckt 1; set undo_type memory' $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* to $@"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "$@ has missing symbols"; rm -f $@; exit 1; }

rtl: build/rtl/lpf_cal_ctrl.vvp

build/rtl/lpf_cal_ctrl.vvp: rtl/lpf_cal_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

clean:
	rm -rf build

# CHECKS
.PHONY: check test signoff calibrate
check: all test signoff

test:
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/lpf.toml
	@cat signoff/pending

# Calibrate the whole filter at tt and print its code, settling time and cutoff
calibrate: all
	signoff sim signoff/lpf.toml ac --corner tt

# REVIEW RUNS
# Recorded at tt with the schematic; each writes doc/runs/NAME.txt, failures too.
REVIEW_RUNS := gm nodes comparator replica bank
REVIEW_FLAGS_replica := --samples 10 -j 4
.PHONY: review $(REVIEW_RUNS:%=review-%)
review: $(REVIEW_RUNS:%=review-%)

$(REVIEW_RUNS:%=review-%): review-%: all
	@mkdir -p doc/runs
	{ echo "# signoff sim review/review.toml $* --corner tt $(REVIEW_FLAGS_$*)"; \
	  signoff sim review/review.toml $* --corner tt $(REVIEW_FLAGS_$*) 2>&1; } | tee doc/runs/$*.txt

# The comparator's trip bench at the three corners, over 30 mismatch samples at
# tt, and at the crossings of the specified ranges
.PHONY: review-comparator-corners review-comparator-mismatch review-comparator-crossings
review-comparator-corners: all
	@mkdir -p doc/runs
	{ echo "# signoff sim review/review.toml comparator -j 3"; \
	  signoff sim review/review.toml comparator -j 3 2>&1; } | tee doc/runs/comparator_corners.txt

review-comparator-mismatch: all
	@mkdir -p doc/runs
	{ echo "# signoff sim review/review.toml comparator --corner tt --samples 30 -j 2"; \
	  signoff sim review/review.toml comparator --corner tt --samples 30 -j 2 2>&1; } | tee doc/runs/comparator_mismatch.txt

review-comparator-crossings: all
	@mkdir -p doc/runs
	{ echo "# signoff sim review/comparator_crossings.toml comparator -j 3"; \
	  signoff sim review/comparator_crossings.toml comparator -j 3 2>&1; } | tee doc/runs/comparator_crossings.txt

# The code found by the tt calibration, held while the temperature moves
.PHONY: recal-temperature
recal-temperature: all
	@mkdir -p doc/runs
	{ echo "# signoff sim review/review.toml held_ac --corner tt --at temp=-40,0,27,55,85"; \
	  signoff sim review/review.toml held_ac --corner tt --at temp=-40,0,27,55,85 2>&1; } | tee doc/runs/recal_temperature.txt
