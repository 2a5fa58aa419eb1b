# Logic of the column: simulation, synthesis and co-simulation

PDK_ROOT ?= /opt/pdk
PDK      = ihp-sg13g2
export PDK_ROOT PDK

IVERILOG = iverilog -g2012
RTL      = rtl/bank_ctrl.sv rtl/column_capture.sv rtl/column_ctrl.sv
LOGIC    = build/logic
SYNTH    = build/synth

CONFIGS  = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUNS     = $(patsubst signoff/%.toml,run-%,$(CONFIGS))
TYPICAL  = tt_1p20V_27C

DRAWN    = pixel_replica integrator follower comparator bias ramp_gen bias_ref
GDS      = $(DRAWN:%=build/gds/%.gds)
KLAYOUT  = KLAYOUT_PATH=$(PDK_ROOT)/$(PDK)/libs.tech/klayout klayout -zz

.PHONY: test test-python test-logic signoff typical synth cosim cosim-smoke bank-cosim-smoke layout clean-logic

# The test command: Python tests, the logic test, then every configuration in signoff/.
# Only SIGNOFF PASS on the last line is signed off; SIGNOFF OPEN lists what is still pending.
test: test-python test-logic signoff

test-python:
	python3 -m pytest -q tests

# Every configuration starts at once, so that the short ones fill the cores that the long column
# and power benches leave idle. Each run's report is printed whole when it ends. The README's
# figures are read from these runs' reports (build/signoff/NAME/report.json); the whole column at
# typical runs once, inside the models configuration, and not again beside it.
signoff: cosim synth layout
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending
	@$(MAKE) --no-print-directory --output-sync=target -j $(words $(RUNS)) $(RUNS)

run-%:
	tmp=$$(mktemp -d) && TMPDIR=$$tmp signoff run signoff/$*.toml; status=$$?; rm -rf $$tmp; exit $$status

# Outside CI: the whole column at typical, the three codes, then the sensitivity at N1, in folders
# of their own (signoff run empties build/signoff/beakion while it runs)
typical: cosim layout
	signoff sim signoff/beakion.toml column --corner $(TYPICAL) --out build/typical/column
	signoff sim signoff/beakion.toml sense --corner $(TYPICAL) --samples 0 --out build/typical/sense

test-logic: $(LOGIC)/column_ctrl_tb.vvp
	cd $(LOGIC) && vvp -n column_ctrl_tb.vvp

$(LOGIC)/column_ctrl_tb.vvp: $(RTL) tests/logic/column_ctrl_tb.sv tests/logic/fg_reset_expected.svh | $(LOGIC)
	$(IVERILOG) -I tests/logic -o $@ $(RTL) tests/logic/column_ctrl_tb.sv

synth: $(SYNTH)/column_ctrl.spice $(SYNTH)/column_capture.spice

# One Yosys run maps both; column_capture.spice is the column slice's logic in the power bench
$(SYNTH)/column_ctrl.spice $(SYNTH)/column_capture.spice &: $(RTL) scripts/synth.ys scripts/spice_cells.py | $(SYNTH)
	python3 scripts/spice_cells.py stubs $(SYNTH)/cell_ports.v
	TMPDIR=/tmp yosys -q -l $(SYNTH)/yosys.log -s scripts/synth.ys
	python3 scripts/spice_cells.py power $(SYNTH)/column_ctrl.v $(SYNTH)/column_ctrl.raw.spice $(SYNTH)/column_ctrl.spice \
	  | tee $(SYNTH)/counts.txt
	python3 scripts/spice_cells.py power $(SYNTH)/column_capture.v $(SYNTH)/column_capture.raw.spice \
	  $(SYNTH)/column_capture.spice | tee $(SYNTH)/column_capture_counts.txt

# drawn cells, from the one layout script
layout: $(GDS)

# The kit's cell library writes its pre-processed modules to the temporary folder under fixed names
# and removes them, so drawings that run side by side (make -j, signoff's fault builds) each get
# a folder of their own
build/gds/%.gds: layout/draw.py
	tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT) -r layout/draw.py -rd cells=$*; status=$$?; rm -rf $$tmp; exit $$status

# Each block's shortest bench at the crossings of the specification's ranges, and the whole
# column once at ff, 1.08 V, 70 C; outside CI, results in Crossings of the specification's ranges
CROSS_CORNERS = ss_1p08V_0C ss_1p32V_0C ff_1p08V_70C ss_bcs_1p08V_0C ss_bcs_1p32V_0C ff_wcs_1p08V_70C ff_wcs_1p32V_70C
CROSS_JOBS    ?= 4
CROSS_BENCHES = bias sense integrator follower ramp comparator
CROSS_RUNS    = $(foreach bench,$(CROSS_BENCHES),$(foreach corner,$(CROSS_CORNERS),cross-$(bench)@$(corner))) \
                cross-column@ff_1p08V_70C

.PHONY: crossings window-yield
crossings: cosim layout
	mkdir -p build/crossings
	$(MAKE) --no-print-directory -k -j $(CROSS_JOBS) $(CROSS_RUNS)

cross-%:
	signoff sim crossings/crossings.toml $(firstword $(subst @, ,$*)) --corner $(lastword $(subst @, ,$*)) \
	  --out build/crossings/$* > build/crossings/$*.log 2>&1; status=$$?; tail -2 build/crossings/$*.log; exit $$status

# Outside CI: the standalone column (N = 1, its own count and sequencer) with its synthesised logic
# as kit transistors, one conversion at typical; its power is recorded beside the bank's
.PHONY: standalone-power
standalone-power: synth layout
	mkdir -p build
	signoff sim crossings/standalone.toml power_standalone --corner $(TYPICAL) --out build/standalone_power \
	  > build/standalone_power.log 2>&1; status=$$?; cat build/standalone_power.log; exit $$status

# The code window's yield over 300 mismatch samples of the sense bench at typical; outside CI,
# results in Code window and its yield
window-yield: layout
	signoff sim signoff/beakion.toml sense --corner $(TYPICAL) --samples 300 --out build/window_yield \
	  | tee build/window_yield.log

# Outside CI: the model's transfer curve at the three corners (doc/model_transfer.csv), the error
# budget in pH (doc/budget.csv, needs make window-yield first for the gain spread), and the
# datasheet's plots from both
.PHONY: transfer hold-record budget plots
transfer: cosim layout
	python3 model/transfer.py --out build/model_transfer

# Outside CI: the model's codes for 10 ms after an FG reset at the three corners, at constant pH
# and after a 0.25 pH step of each sign, with the FG leak from the model bench (doc/model_hold.csv)
hold-record: cosim layout
	python3 model/hold_record.py --out build/model_hold

budget: layout
	python3 model/budget.py --out build/budget --csv doc/budget.csv

plots:
	python3 scripts/plots.py

# d_cosim loads the compiled design through the ivlng shim
cosim: $(LOGIC)/column_ctrl.vvp $(LOGIC)/bank_cosim.vvp $(LOGIC)/bank_ctrl_cosim.vvp

$(LOGIC)/column_ctrl.vvp: $(RTL) rtl/column_ctrl_cosim.sv | $(LOGIC)
	$(IVERILOG) -s column_ctrl_cosim -o $@ $(RTL) rtl/column_ctrl_cosim.sv

$(LOGIC)/%_cosim.vvp: $(RTL) rtl/%_cosim.sv | $(LOGIC)
	$(IVERILOG) -s $*_cosim -o $@ $(RTL) rtl/$*_cosim.sv

cosim-smoke: cosim
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit $(LOGIC)/.spiceinit
	cd $(LOGIC) && ngspice -b ../../benches/cosim_smoke.sp | tee cosim_smoke.log

# The same deck on one column of the bank (bank_ctrl and one column_capture)
bank-cosim-smoke: cosim
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit $(LOGIC)/.spiceinit
	sed 's/"column_ctrl.vvp"/"bank_cosim.vvp"/' benches/cosim_smoke.sp > $(LOGIC)/bank_cosim_smoke.sp
	cd $(LOGIC) && ngspice -b bank_cosim_smoke.sp | tee bank_cosim_smoke.log

$(LOGIC) $(SYNTH):
	mkdir -p $@

clean-logic:
	rm -rf $(LOGIC) $(SYNTH)
