PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PDK_ROOT

LEAVES := coarse fine1 fine2 bias pfd tdc divider outbuf
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
VENV := build/venv
PY := $(VENV)/bin/python

.PHONY: all netlists logic venv test pytest signoff loop loop-whole dco dco-sweep model clean bench-tdc bench-divider bench-band-change bench-band-step crossings logic-bench drift-points drift

all: netlists logic

include mk/logic.mk

logic: build/logic/loop_cosim.vvp

# xschem exits 1 without a netlist when HOME has no .xschem folder
netlists: $(LEAVES:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(@D)) $<
	@test -s $@ && ! grep -q 'IS MISSING' $@

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

clean:
	rm -rf build

pytest: venv netlists logic
	$(PY) -m pytest -q tests

# the sign-off: only a last line of SIGNOFF PASS is signed off
# 2.5 runs a core on 8 cores, the dco runs niced: with one run a core, the loop bench's slow
# and fast corners (about 35 CPU minutes each) waited some 20 minutes for the dco bench's
# fifteen runs; with this, 20 of the 21 runs start at once and the model bench at fast waits
# for the first to end (doc/cpu_time.rst)
signoff: venv netlists logic
	signoff run signoff/cauvet.toml -j $$(( $$(nproc) * 5 / 2 ))
	@echo "open items (signoff/pending):"
	@cat signoff/pending

test: pytest signoff

# transistor loop at typ with its lock transient plot
loop: venv netlists logic
	$(PY) -m cauvet.loop_bench --plot doc/img/lock_transient.png

# the 46 cycles with every block on transistors at typ, about 75 CPU minutes; not in the
# sign-off run, which takes the specification's two runs in its place (doc/loop_bench.rst)
loop-whole: venv netlists logic
	$(PY) -m cauvet.loop_bench --whole --plot doc/img/lock_transient_whole.png

# the logic bench (cocotb on Icarus with the model's plant), every case or CASES=a,b; fails on a
# failed case, where the sign-off's bench prints the count instead
logic-bench:
	@mkdir -p build/runs/logic
	$(PY) -m cauvet.logic_bench $(if $(CASES),--cases $(CASES)) | tee build/runs/logic/figures.txt
	@grep -qx 'failures = 0' build/runs/logic/figures.txt

# the model bench at one corner: block runs, calibration, bandwidth and jitter (CORNER=typ)
model: venv netlists
	SIGNOFF_CORNER=$(CORNER) $(PY) -m cauvet.model_bench

dco: venv netlists
	$(PY) -m cauvet.dco_bench --plot doc/img/tuning.png

# all 64 codes of all 16 bands on the full-scope deck with the sign-off's five mismatch samples
# at typ, slow and fast, about 29 CPU hours (7,100 s a sample at typ, 8,700 s at slow); outside
# CI. BANDS, SAMPLES and CORNERS narrow it (for example BANDS=0 SAMPLES=1 CORNERS=typ)
dco-sweep: venv netlists
	$(PY) -m cauvet.dco_sweep --bands $(or $(BANDS),0-15) --samples $(or $(SAMPLES),1-5) --corners $(or $(CORNERS),typ,slow,fast)

# block benches at one corner, e.g. make bench-bias CORNER=slow (coarse, fine, fine-codes, bias, outbuf)
CORNER ?= typ

bench-%: venv netlists
	$(PY) -m cauvet.block_bench $(subst -,_,$*) --corner $(CORNER)

bench-tdc: venv netlists
	SIGNOFF_CORNER=$(CORNER) $(PY) -m cauvet.tdc_bench

bench-divider: venv netlists
	$(PY) -m cauvet.divider_bench --corner $(CORNER)

bench-band-change: venv netlists
	$(PY) -m cauvet.band_change_bench --corner $(CORNER)

# band steps with en high on the bare DCO, as the logic's track steps make them
bench-band-step: venv netlists
	$(PY) -m cauvet.band_step_bench --corner $(CORNER)

# each block's shortest bench at the crossings of the specification's ranges, outside CI
crossings: venv netlists
	$(PY) -m cauvet.crossings

# the bare DCO's periods at each corner and where temperature and supply move from it, for the
# drift bench (about 15 DCO runs, outside CI); writes tests/cases/drift_points.json
drift-points: venv netlists
	$(PY) -m cauvet.drift_points -j $(or $(JOBS),4)

# the drift bench over every condition of tests/cases/drift_points.json (the sign-off runs the
# two largest moves of each corner)
drift: venv
	$(PY) -m cauvet.drift_bench --all -j $(or $(JOBS),4)
