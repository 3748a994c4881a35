PDK_ROOT ?= /opt/pdk
LOGIC_RTL := rtl/cauvet_tdc_decode.sv rtl/cauvet_filter.sv rtl/cauvet_sdm.sv rtl/cauvet_codemap.sv rtl/cauvet_loop.sv \
	rtl/cauvet_regs.sv rtl/cauvet_search.sv rtl/cauvet_calstep.sv rtl/cauvet_divide.sv rtl/cauvet_cal.sv \
	rtl/cauvet_lockdet.sv rtl/cauvet_seq.sv rtl/cauvet_ctrl.sv
LOGIC_BUILD ?= build/logic
LOOP_BEHAV_RUN := $(LOGIC_BUILD)/loop_behav

.PHONY: test-logic test-crossing test-reset test-ctrl lint-logic lint-ctrl loop-behav

# every build names its root, because cauvet_ctrl would be a second one
$(LOGIC_BUILD)/tb_logic.vvp: $(LOGIC_RTL) tests/rtl/tb_logic.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s tb_logic -o $@ $^

$(LOGIC_BUILD)/tb_crossing.vvp: $(LOGIC_RTL) tests/rtl/tb_crossing.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s tb_crossing -o $@ $^

$(LOGIC_BUILD)/loop_cosim.vvp: $(LOGIC_RTL) bench/loop_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s loop_cosim -o $@ $^

$(LOGIC_BUILD)/tb_reset.vvp: $(LOGIC_RTL) tests/rtl/tb_reset.sv tests/rtl/ctrl_instance.svh
	@mkdir -p $(@D)
	iverilog -g2012 -I tests/rtl -s tb_reset -o $@ $(filter-out %.svh,$^)

$(LOGIC_BUILD)/tb_ctrl.vvp: $(LOGIC_RTL) tests/rtl/tb_ctrl.sv tests/rtl/ctrl_instance.svh
	@mkdir -p $(@D)
	iverilog -g2012 -I tests/rtl -s tb_ctrl -o $@ $(filter-out %.svh,$^)

test-logic: $(LOGIC_BUILD)/tb_logic.vvp
	vvp -n $< > $(LOGIC_BUILD)/tb_logic.log 2>&1 || true
	@cat $(LOGIC_BUILD)/tb_logic.log
	@tail -n 1 $(LOGIC_BUILD)/tb_logic.log | grep -qx 'logic test: 0 failures'

test-crossing: $(LOGIC_BUILD)/tb_crossing.vvp
	vvp -n $< > $(LOGIC_BUILD)/tb_crossing.log 2>&1 || true
	@cat $(LOGIC_BUILD)/tb_crossing.log
	@tail -n 1 $(LOGIC_BUILD)/tb_crossing.log | grep -qx 'crossing test: 0 failures'

test-reset: $(LOGIC_BUILD)/tb_reset.vvp
	vvp -n $< > $(LOGIC_BUILD)/tb_reset.log 2>&1 || true
	@cat $(LOGIC_BUILD)/tb_reset.log
	@tail -n 1 $(LOGIC_BUILD)/tb_reset.log | grep -qx 'reset test: 0 failures'

test-ctrl: $(LOGIC_BUILD)/tb_ctrl.vvp
	vvp -n $< > $(LOGIC_BUILD)/tb_ctrl.log 2>&1 || true
	@cat $(LOGIC_BUILD)/tb_ctrl.log
	@tail -n 1 $(LOGIC_BUILD)/tb_ctrl.log | grep -qx 'ctrl test: 0 failures'

# yosys abc hangs with a long TMPDIR
lint-logic:
	@mkdir -p $(LOGIC_BUILD)
	TMPDIR=/tmp yosys -q -l $(LOGIC_BUILD)/lint.log -p 'read_slang $(LOGIC_RTL) --top cauvet_loop; synth -top cauvet_loop; select -assert-none t:$$dlatch t:$$_DLATCH_*'

# No latches, and every flop is reset by rst_n alone and clocked by a primary clock.
# A flop with an asynchronous set is refused because the kit does not have one.
CTRL_LINT := read_slang $(LOGIC_RTL) --top cauvet_ctrl; synth -top cauvet_ctrl; \
	select -assert-none t:$$dlatch t:$$_DLATCH_*; \
	select -assert-none t:$$_DFF_??1_ t:$$_DFFE_??1?_ t:$$_DFFSR_* t:$$_DFFSRE_* t:$$_ALDFF_* t:$$_ALDFFE_*; \
	select -assert-none t:$$_DFF_?_ t:$$_DFFE_??_ t:$$_SDFF* t:$$_SDFFE* t:$$_SDFFCE*; \
	select -set flops t:$$_DFF_* t:$$_DFFE_*; \
	select -assert-none @flops %ci1:+[R] w:* %i w:rst_n %d; \
	select -assert-none @flops %ci1:+[C] w:* %i w:ref_clk w:dith_clk %u w:fb %u %d; \
	tee -o $(LOGIC_BUILD)/lint_ctrl.stat stat

lint-ctrl:
	@mkdir -p $(LOGIC_BUILD)
	TMPDIR=/tmp yosys -q -l $(LOGIC_BUILD)/lint_ctrl.log -p '$(CTRL_LINT)'
	@grep -m 1 ' cells$$' $(LOGIC_BUILD)/lint_ctrl.stat | awk '{print "cauvet_ctrl cells: " $$1}'

loop-behav: $(LOGIC_BUILD)/loop_cosim.vvp
	@mkdir -p $(LOOP_BEHAV_RUN)
	cp $< $(LOOP_BEHAV_RUN)/
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(LOOP_BEHAV_RUN)/
	cd $(LOOP_BEHAV_RUN) && PDK=ihp-sg13g2 /usr/bin/time -f 'loop_behav.cpu_s = %U' \
		ngspice -b $(abspath bench/loop_behav.sp) > loop_behav.log 2>&1 || true
	@grep '^loop_behav\.' $(LOOP_BEHAV_RUN)/loop_behav.log
	@grep -q '^loop_behav.settled = 1' $(LOOP_BEHAV_RUN)/loop_behav.log
