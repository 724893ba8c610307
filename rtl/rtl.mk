# Logic benches and synthesis check

PYTHON ?= python3

.PHONY: rtl-test rtl-synth

# Icarus benches, reset test and its planted fault, lint and synthesis check
rtl-test:
	$(PYTHON) -m pytest -q tests/test_rtl.py

# Synthesise mazvote_logic with yosys and print its cells
rtl-synth:
	yosys -q -s tb/synth_check.ys
