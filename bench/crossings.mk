.PHONY: crossings crossings-report

# every block's shortest bench at the four crossings of supply, temperature and passives; not part of CI
crossings: netlist
	$(PYTHON) bench/crossings.py --jobs 2

# the table again from the logs in build/crossings, without simulating
crossings-report:
	$(PYTHON) bench/crossings.py --report
