.PHONY: pump-skew

# skew of the detector's outputs at the pump's switch gates, every corner
pump-skew: netlist
	for corner in tt ss ff; do CORNER=$$corner $(PYTHON) bench/pump.py --skew; done
