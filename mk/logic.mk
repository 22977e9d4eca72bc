# CALIBRATION LOGIC
# Icarus only, and no -march=native anywhere in this chain.
LOGIC_RTL := rtl/humtri_cal.sv
COSIM_VVP := build/cosim/humtri_cal_cosim.vvp
LOGIC_TRY := build/try/logic

.PHONY: cosim logic-test logic-smoke

cosim: $(COSIM_VVP)

$(COSIM_VVP): rtl/humtri_cal_cosim.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s humtri_cal_cosim -o $@ $^

logic-test:
	tests/logic/run.sh

# The deck names the model file through $ROOT, as sign-off decks do, so the
# hand run gets a copy with the checkout's path put in.
logic-smoke: $(COSIM_VVP)
	@rm -rf $(LOGIC_TRY)/smoke && mkdir -p $(LOGIC_TRY)/smoke
	sed -e 's|\$$ROOT/benches/common/||' -e 's|\$$ROOT|$(CURDIR)|g' benches/blocks/cosim_smoke.sp >$(LOGIC_TRY)/smoke/cosim_smoke.sp
	sed 's|\$$ROOT|$(CURDIR)|g' benches/common/humtri_cal_cosim.inc >$(LOGIC_TRY)/smoke/humtri_cal_cosim.inc
	cd $(LOGIC_TRY)/smoke && ngspice -b cosim_smoke.sp >cosim_smoke.log 2>&1; status=$$?; \
	  grep -E '^(code_k|cal_time|cal_lead|cal_fault  |adc_code)|rror' cosim_smoke.log; exit $$status
