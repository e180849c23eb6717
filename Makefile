PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORNER ?= tt

SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))

.PHONY: all netlist sim test clean loop-model headroom ring-start plots band-drift

all: netlist lint synth models-lint

include rtl/rules.mk
include model/sv/rules.mk
include layout/cp.mk
include bench/pump.mk
include bench/jitter.mk
include bench/crossings.mk

netlist: $(NETLISTS)

# leaf cells, netlisted as subcircuits with the kit's symbols
build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o ../build/cells -N $*.spice $*.sch >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

clean:
	rm -rf build

LEAVES := bias pfd cp loop_filter ring phase_buffer prescaler counters

# typical-corner closed loop on transistors
sim: netlist
	signoff sim signoff/pll.toml loop --corner $(CORNER)

# the tests run beside the sign-off, which is CPU-bound for half an hour; their log is printed when both end
test: netlist
	@mkdir -p build
	$(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	signoff run signoff/pll.toml; verdict=$$?; \
	wait $$tests; passed=$$?; cat build/pytest.log; \
	test $$passed -eq 0 || echo "make test: the project's tests failed"; \
	test $$passed -eq 0 && test $$verdict -eq 0

# loop model over N, window, passives and budget (design review R5, R6)
loop-model:
	$(PYTHON) model/loop_filter.py --verify
	$(PYTHON) model/loop.py --sweep --step --convergence

# window edges against device headroom (design review R12); results are recorded in doc/notes
headroom: netlist
	for corner in tt ss ff; do CORNER=$$corner $(PYTHON) bench/pump_dc.py; done
	CORNER=ss VDD=1.71 TEMP=-40 $(PYTHON) bench/pump_dc.py
	CORNER=ff VDD=1.71 TEMP=105 $(PYTHON) bench/pump_dc.py
	$(PYTHON) bench/vtoi.py

# ring start-up from the latched state and from an enable ramp (design review R13)
ring-start: netlist
	for corner in tt ss ff; do CORNER=$$corner $(PYTHON) bench/ring_start.py; done

# datasheet plots from the tt runs of the tuning and loop benches
plots: netlist
	signoff sim signoff/pll.toml tuning --corner tt
	signoff sim signoff/pll.toml loop --corner tt
	$(PYTHON) doc/plots.py build/signoff/pll.sim.tuning/spec/tuning/tt build/signoff/pll.sim.loop/spec/loop/tt

# band held from one temperature and supply extreme to the others (second review, S4)
band-drift: netlist
	$(PYTHON) bench/band_drift.py
