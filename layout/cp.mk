.PHONY: layout-cp layout-cp-plot

layout-cp: build/layout/cp.mag

# magic exits 0 even when the script stops early, so the outputs are checked
build/layout/cp.mag build/layout/cp.gds &: layout/cp.tcl
	mkdir -p build/layout
	rm -f build/layout/cp.mag build/layout/cp.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cp.tcl < /dev/null > build/layout/cp.log 2>&1
	test -s build/layout/cp.mag && test -s build/layout/cp.gds

layout-cp-plot: doc/cp_layout.png

doc/cp_layout.png: build/layout/cp.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py build/layout/cp.gds $@
