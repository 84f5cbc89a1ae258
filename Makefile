# Netlists, the compiled controller, the drawn transconductor and the recorded review runs

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := lpf_gm lpf_capbank lpf_bias lpf_ladder lpf_intsw lpf_strongarm
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all netlists rtl layout clean
all: netlists rtl layout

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

# LAYOUT
# No .mag may be left in build/layout from an earlier run: the script's load
# would read it back, and generated cells of the same names came out empty.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: build/layout/lpf_gm.gds

build/layout/lpf_gm.gds: layout/lpf_gm.tcl layout/extblock.py
	@mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/lpf_gm.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/lpf_gm.tcl < /dev/null > magic.log 2>&1
	@test -s $@ || { echo "magic wrote no $@ (see build/layout/magic.log)"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

doc/lpf_gm_layout.png: build/layout/lpf_gm.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< $@

.PHONY: layout-png
layout-png: doc/lpf_gm_layout.png

clean:
	rm -rf build

# CHECKS
.PHONY: check test signoff calibrate
check: all test signoff

test:
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/gm.toml
	signoff run signoff/lpf.toml
	@cat signoff/pending

# The controller's bench around the model and its reset test, in Icarus (build/logic)
.PHONY: logic
logic: netlists
	python3 benches/logic.py

# Calibrate the whole filter at tt and print its code, settling time and cutoff
calibrate: all
	signoff sim signoff/lpf.toml ac --corner tt

# The controller through OpenROAD-flow-scripts to a routed layout in
# build/flow, timed at the slow and fast corners, recorded in doc/runs/flow.txt
RECORD := bash review/record.sh
.PHONY: flow
flow:
	$(RECORD) flow "bash flow/run.sh"

# REVIEW RUNS
# Each record target runs through review/record.sh, which writes
# doc/runs/NAME.txt only once the run has ended, failures too. Recorded at
# tt; lpf_gm is extracted except in the gm run, which probes its devices by
# name.
REVIEW_RUNS := gm nodes comparator replica bank
REVIEW_FLAGS_replica := --samples 0
REVIEW_FLAGS_gm := --schematic
.PHONY: review $(REVIEW_RUNS:%=review-%)
review: $(REVIEW_RUNS:%=review-%)

$(REVIEW_RUNS:%=review-%): review-%: all
	$(RECORD) $* "signoff sim review/review.toml $* --corner tt $(REVIEW_FLAGS_$*) --out build/signoff/review_$*"

# One trial of lpf_top at code 16 and tt: the reference that the comparator
# stores against V_REF on the taps, with the held ramp moved across it by the
# window (dwin), with CHOP falling as the window closes instead of half a
# period later, and with INTEG rising 5 ns after RSTI falls
COMPARATOR_REFERENCE_AT := dwin=0,-20e-12,-85e-12 chopfall=2 integdelay=5e-9
.PHONY: review-comparator-reference
review-comparator-reference: all
	$(RECORD) comparator_reference $(foreach at,$(COMPARATOR_REFERENCE_AT),\
	  "signoff sim review/review.toml comparator_reference --corner tt --samples 0 --at $(at) -j 2 --out build/signoff/comparator_reference")

# The comparator's trip bench over 30 mismatch samples at tt
.PHONY: review-comparator-mismatch
review-comparator-mismatch: all
	$(RECORD) comparator_mismatch "signoff sim review/review.toml comparator --corner tt --samples 30 -j 2 --out build/signoff/comparator_mismatch"

# The code found by the tt calibration, held while the temperature moves
.PHONY: recal-temperature
recal-temperature: all
	$(RECORD) recal_temperature "signoff sim review/review.toml held_ac --corner tt --samples 0 --at temp=-40,0,27,55,85 --out build/signoff/recal_temperature"

# The calibration from reset at the three locked corners, with each trial's
# overdrive against V_REF as the comparator stored it, its decision and the
# count of wrong decisions, taken from each corner's run.log
.PHONY: cal-wave-corners
cal-wave-corners: all
	$(RECORD) cal_wave_corners \
	  "signoff sim review/review.toml cal_wave --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/signoff/cal_wave_corners" \
	  "python3 review/cal_wave_summary.py build/signoff/cal_wave_corners tt ss_cold ff_hot"

# Each systematic difference between the replica and a filter node at the
# three locked corners, with trim.py's tracking beside their sum, and each
# corner's figures one to a line. The bench runs two ngspice processes
# itself, so the corners go one at a time.
.PHONY: fidelity
fidelity: all
	$(RECORD) fidelity \
	  "signoff sim review/review.toml fidelity --corner tt,ss_cold,ff_hot --samples 0 -j 1 --out build/signoff/fidelity" \
	  "for corner in tt ss_cold ff_hot; do echo \"# \$$corner, from its command.log\"; cat build/signoff/fidelity/spec/fidelity/\$$corner/command.log || exit 1; done"

# The ac bench at tt with the fixture's clock 45%, 50% and 55% high
.PHONY: duty-cycle
duty-cycle: all
	$(RECORD) duty_cycle "signoff sim signoff/lpf.toml ac --corner tt --samples 0 --at duty=0.45,0.5,0.55 -j 3 --out build/signoff/duty_cycle" \
	  "grep -H 'duty=' build/signoff/duty_cycle/spec/ac/*/cal.sp"

# The replica's input crossing over inside the gap, with its held ramp, at
# ss_cold and the cold crossings
.PHONY: crossover
crossover: all
	$(RECORD) crossover "signoff sim review/crossings.toml replica --corner ss_cold,ss_cold_plow,ff_cold_plow,ff_cold_phigh,ff_cold_plow_lowv,sf_cold,fs_cold --samples 0 -j $(JOBS) --out build/signoff/crossover"

# CORNERS AND MISMATCH
# Recorded outside CI, failures too. Each writes doc/runs/NAME.txt.
CROSSINGS := ss_cold_plow,ss_hot_plow,ff_hot_lowv,ff_cold_plow,ff_cold_phigh,ff_cold_plow_lowv,ss_hot_phigh,ss_hot_phigh_highv,sf_cold,sf_hot,fs_cold,fs_hot
CROSSING_BENCHES := comparator replica cmfb startup ac thd
JOBS ?= 6
.PHONY: crossings cal-mismatch mismatch-sources review-corners

# Every block bench, the ac bench and the thd bench once at each crossing of
# the specified ranges. cal, function and noise are left out because each
# repeats the ac bench's calibration transient (ac prints the code and the
# settling time too), and CI runs them at the locked corners.
crossings: all
	$(RECORD) crossings \
	  "signoff sim review/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/signoff/crossings" \
	  "signoff sim review/crossings.toml gm --schematic --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/signoff/crossings_gm"

# The replica's decision point against the filter's ideal code at the three
# locked corners and every crossing, the replica's trim held as lpf_top sets it
TRIM_CORNERS := tt,ss_cold,ff_hot,$(CROSSINGS)
.PHONY: trim
trim: all
	$(RECORD) trim "signoff sim review/crossings.toml trim --corner $(TRIM_CORNERS) --samples 0 -j $(JOBS) --out build/signoff/trim"

# The ac bench over 30 fixed-seed mismatch samples at each locked corner,
# each sample's code and cutoff listed with the spread at each corner
MISMATCH_CORNERS := tt,ss_cold,ff_hot
cal-mismatch: all
	$(RECORD) cal_mismatch \
	  "signoff sim signoff/lpf.toml ac --corner $(MISMATCH_CORNERS) --samples 30 -j $(JOBS) --out build/signoff/cal_mismatch" \
	  "python3 review/mismatch_summary.py build/signoff/cal_mismatch"

# The cal bench at the three locked corners: DONE, supply power after the
# calibration and the output at each strobe, the record of the power figures
.PHONY: power
power: all
	$(RECORD) power "signoff sim signoff/lpf.toml cal --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/signoff/power" \
	  "for corner in tt ss_cold ff_hot; do echo \"# \$$corner, from its run.log\"; grep -E '^(settled_us|power_mw|code|out_(diff|cm)[1-5]_mv) +=' build/signoff/power/spec/cal/\$$corner/run.log || exit 1; done"

# The filter's cutoff at the nominal code 14, untrimmed, at the three locked
# corners and every crossing
.PHONY: untrimmed
untrimmed: all
	$(RECORD) untrimmed "signoff sim review/crossings.toml held_ac --corner $(TRIM_CORNERS) --samples 0 --at code=14 -j $(JOBS) --out build/signoff/untrimmed"

# The ac bench over the 16 fixed-seed samples at ss_cold that the third
# release's review drew (seed 31), each sample's code and cutoff listed
.PHONY: review-ss-cold-seed-31
review-ss-cold-seed-31: all
	$(RECORD) ss_cold_seed_31 \
	  "signoff sim signoff/lpf.toml ac --corner ss_cold --samples 16 --seed 31 -j $(JOBS) --out build/signoff/ss_cold_seed_31" \
	  "python3 review/mismatch_summary.py build/signoff/ss_cold_seed_31"

# Each random source of the calibrated cutoff alone, 30 samples at tt: the
# replica's held ramp over V_STEP, the ladder's V_REF over V_STEP and the
# filter's cutoff at a held code (the comparator's offset is review-comparator-mismatch)
mismatch-sources: all
	$(RECORD) mismatch_sources "signoff sim review/review.toml replica held_ac --corner tt --samples 30 -j $(JOBS) --out build/signoff/mismatch_sources"

# lpf_gm characterisation, comparator trip, replica ramp, node capacitances and
# bank at the three locked corners. The characterisation probes lpf_gm's own devices, which the
# extracted netlist renumbers, so it runs on the schematic (without wire loads).
review-corners: all
	$(RECORD) review_corners \
	  "signoff sim review/review.toml comparator replica nodes bank --corner tt,ss_cold,ff_hot --samples 0 -j $(JOBS) --out build/signoff/review_corners" \
	  "signoff sim review/review.toml gm --schematic --corner tt,ss_cold,ff_hot -j $(JOBS) --out build/signoff/review_corners_gm"

# MODEL RECORDS
# The model_cal bench (the model bench's blocks and the model's calibration,
# no transistor calibration) at the three locked corners and the twelve
# crossings; then 1000 mismatch draws at each locked corner and the response
# over a wide band at tt, from parameters that the model_cal bench rebuilds at
# each locked corner whenever a netlist, the layout of lpf_gm, the model, the
# controller or the model bench has changed. The speed run times the model's
# calibration and the transistors' side by side at tt.
MODEL_CORNERS := tt,ss_cold,ff_hot,$(CROSSINGS)
MODEL_PARAMS := $(foreach corner,tt ss_cold ff_hot,build/model_params/$(corner)/params.json)
MODEL_INPUTS := $(NETLISTS) build/layout/lpf_gm.gds $(wildcard spice/*.spice) \
	$(wildcard model/*.sv) rtl/lpf_cal_ctrl.sv \
	benches/model_bench.py benches/held_code.py $(wildcard benches/model/*.sp) \
	review/fidelity.py review/trim.py \
	review/node_cap.sp review/bank_cap.sp review/comparator_trip.sp \
	signoff/lpf.toml signoff/lpf.limits.toml
.PHONY: model-corners model-mismatch model-spectrum model-speed

model-corners: all
	$(RECORD) model_corners "signoff sim review/crossings.toml model_cal --corner $(MODEL_CORNERS) --samples 0 -j $(JOBS) --out build/signoff/model_corners"

# The bench prints its figures only once every run has finished, so a log
# without fc_mhz is a failed run, and no parameters are kept from it.
build/model_params/%/params.json: $(MODEL_INPUTS)
	@mkdir -p $(@D)
	rm -f $@
	signoff sim signoff/lpf.toml model_cal --corner $* --samples 0 --out $(@D)/run > $(@D)/run.log 2>&1; \
	  status=$$?; cat $(@D)/run.log; \
	  grep -q '^fc_mhz = ' $(@D)/run/spec/model_cal/$*/command.log || { echo "model_cal gave no parameters at $* (status $$status)"; exit 1; }
	cp $(@D)/run/spec/model_cal/$*/params.json $@

model-mismatch: $(MODEL_PARAMS)
	$(RECORD) model_mismatch "python3 benches/model_records.py mismatch $(MODEL_PARAMS) --draws 1000 --jobs $(JOBS)"

model-spectrum: $(word 1,$(MODEL_PARAMS))
	$(RECORD) model_response "python3 benches/model_records.py spectrum $<"

model-speed: all
	$(RECORD) model_speed "signoff sim review/review.toml model_speed --corner tt --samples 0 --out build/signoff/model_speed" \
	  "grep -E '^(fc_mhz|tr_code|tr_fc_mhz|fc_diff_pct|model_cal_s|transistor_cal_s|speed_ratio) =' build/signoff/model_speed/spec/model_speed/tt/command.log"

# DATASHEET
# Each run's console goes to build/signoff/datasheet_NAME.log, with its exit
# status on the last line, and doc/datasheet_runs.py writes doc/runs/datasheet_NAME.txt
# from it and from the curves in the run folder. A failed run is recorded and
# fails the target once every run has been made. The noise and calibration runs
# take one core each, side by side.
DATASHEET_CODES := $(shell seq -s, 0 31)
DATASHEET_response := signoff sim signoff/lpf.toml ac --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/signoff/datasheet_response
DATASHEET_cutoff_code := signoff sim review/review.toml held_ac --corner tt --samples 0 --at code=$(DATASHEET_CODES) -j 2 --out build/signoff/datasheet_cutoff_code
DATASHEET_noise := signoff sim signoff/lpf.toml noise --corner tt --samples 0 -j 1 --out build/signoff/datasheet_noise
DATASHEET_calibration := signoff sim review/review.toml cal_wave --corner tt --samples 0 -j 1 --out build/signoff/datasheet_calibration
datasheet_run = { echo "\# $(DATASHEET_$(1))"; $(DATASHEET_$(1)) 2>&1; echo "\# exit status $$?"; } > build/signoff/datasheet_$(1).log
.PHONY: datasheet-runs datasheet-plots

datasheet-runs: all
	@mkdir -p build/signoff doc/runs
	$(call datasheet_run,response); cat build/signoff/datasheet_response.log
	$(call datasheet_run,cutoff_code); cat build/signoff/datasheet_cutoff_code.log
	$(call datasheet_run,noise) & $(call datasheet_run,calibration); wait; \
	  cat build/signoff/datasheet_noise.log build/signoff/datasheet_calibration.log
	python3 doc/datasheet_runs.py

datasheet-plots:
	python3 doc/plot_datasheet.py
