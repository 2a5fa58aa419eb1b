# Logic of the column: simulation, synthesis and co-simulation

PDK_ROOT ?= /opt/pdk
PDK      = ihp-sg13g2
export PDK_ROOT PDK

IVERILOG = iverilog -g2012
RTL      = rtl/column_ctrl.sv
LOGIC    = build/logic
SYNTH    = build/synth

CONFIGS  = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL  = tt_1p20V_27C

.PHONY: test test-python test-logic signoff typical synth cosim cosim-smoke clean-logic

# The test command: Python tests, the logic test, then every configuration in signoff/.
# Only SIGNOFF PASS on the last line is signed off; SIGNOFF OPEN lists what is still pending.
test: test-python test-logic signoff

test-python:
	python3 -m pytest -q tests

signoff: cosim synth
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# The whole column at typical: the three codes, then the sensitivity at N1
typical: cosim
	signoff sim signoff/beakion.toml column --corner $(TYPICAL)
	signoff sim signoff/beakion.toml sense --corner $(TYPICAL) --samples 0

test-logic: $(LOGIC)/column_ctrl_tb.vvp
	cd $(LOGIC) && vvp -n column_ctrl_tb.vvp

$(LOGIC)/column_ctrl_tb.vvp: $(RTL) tests/logic/column_ctrl_tb.sv | $(LOGIC)
	$(IVERILOG) -o $@ $^

synth: $(SYNTH)/column_ctrl.spice

$(SYNTH)/column_ctrl.spice: $(RTL) scripts/synth.ys scripts/spice_cells.py | $(SYNTH)
	python3 scripts/spice_cells.py stubs $(SYNTH)/cell_ports.v
	TMPDIR=/tmp yosys -q -l $(SYNTH)/yosys.log -s scripts/synth.ys
	python3 scripts/spice_cells.py power $(SYNTH)/column_ctrl.v $(SYNTH)/column_ctrl.raw.spice $@ \
	  | tee $(SYNTH)/counts.txt

# d_cosim loads the compiled design through the ivlng shim
cosim: $(LOGIC)/column_ctrl.vvp

$(LOGIC)/column_ctrl.vvp: $(RTL) rtl/column_ctrl_cosim.sv | $(LOGIC)
	$(IVERILOG) -s column_ctrl_cosim -o $@ $(RTL) rtl/column_ctrl_cosim.sv

cosim-smoke: cosim
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit $(LOGIC)/.spiceinit
	cd $(LOGIC) && ngspice -b ../../benches/cosim_smoke.sp | tee cosim_smoke.log

$(LOGIC) $(SYNTH):
	mkdir -p $@

clean-logic:
	rm -rf $(LOGIC) $(SYNTH)
