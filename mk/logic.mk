PDK_ROOT ?= /opt/pdk
LOGIC_RTL := rtl/cauvet_tdc_decode.sv rtl/cauvet_filter.sv rtl/cauvet_sdm.sv rtl/cauvet_codemap.sv rtl/cauvet_loop.sv
LOGIC_BUILD ?= build/logic
LOOP_BEHAV_RUN := $(LOGIC_BUILD)/loop_behav

.PHONY: test-logic test-crossing lint-logic loop-behav

$(LOGIC_BUILD)/tb_logic.vvp: $(LOGIC_RTL) tests/rtl/tb_logic.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

$(LOGIC_BUILD)/tb_crossing.vvp: $(LOGIC_RTL) tests/rtl/tb_crossing.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

$(LOGIC_BUILD)/loop_cosim.vvp: $(LOGIC_RTL) bench/loop_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

test-logic: $(LOGIC_BUILD)/tb_logic.vvp
	vvp -n $< > $(LOGIC_BUILD)/tb_logic.log 2>&1 || true
	@cat $(LOGIC_BUILD)/tb_logic.log
	@tail -n 1 $(LOGIC_BUILD)/tb_logic.log | grep -qx 'logic test: 0 failures'

test-crossing: $(LOGIC_BUILD)/tb_crossing.vvp
	vvp -n $< > $(LOGIC_BUILD)/tb_crossing.log 2>&1 || true
	@cat $(LOGIC_BUILD)/tb_crossing.log
	@tail -n 1 $(LOGIC_BUILD)/tb_crossing.log | grep -qx 'crossing test: 0 failures'

# yosys abc hangs with a long TMPDIR
lint-logic:
	@mkdir -p $(LOGIC_BUILD)
	TMPDIR=/tmp yosys -q -l $(LOGIC_BUILD)/lint.log -p 'read_slang $(LOGIC_RTL) --top cauvet_loop; synth -top cauvet_loop; select -assert-none t:$$dlatch t:$$_DLATCH_*'

loop-behav: $(LOGIC_BUILD)/loop_cosim.vvp
	@mkdir -p $(LOOP_BEHAV_RUN)
	cp $< $(LOOP_BEHAV_RUN)/
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(LOOP_BEHAV_RUN)/
	cd $(LOOP_BEHAV_RUN) && PDK=ihp-sg13g2 /usr/bin/time -f 'loop_behav.cpu_s = %U' \
		ngspice -b $(abspath bench/loop_behav.sp) > loop_behav.log 2>&1 || true
	@grep '^loop_behav\.' $(LOOP_BEHAV_RUN)/loop_behav.log
	@grep -q '^loop_behav.settled = 1' $(LOOP_BEHAV_RUN)/loop_behav.log
