.PHONY: jitter-plot

# phase noise by source at tt from the jitter bench (an estimate); PYTHON needs matplotlib
jitter-plot: netlist
	signoff sim signoff/pll.toml jitter --corner tt
	$(PYTHON) bench/jitter.py --plot build/signoff/pll.sim.jitter/spec/jitter/tt/phase_noise.json doc/jitter_tt.png
