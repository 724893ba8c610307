# MAZVOTE build and test

PYTHON ?= python3
CORNER ?= typical
RUN ?= build/run

.PHONY: all deps test lane strike deser dac frontend plots signoff pending clean

all: test

# Install the pinned Python packages the benches and tests import
deps:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

test:
	$(PYTHON) -m pytest -q tests

# Typical transistor lane, PRBS7, with its results printed
lane:
	$(PYTHON) benches/lane.py --corner $(CORNER) --rundir $(RUN)/lane_$(CORNER)

strike:
	$(PYTHON) benches/lane.py --strike --corner $(CORNER) --rundir $(RUN)/strike_$(CORNER)

deser:
	$(PYTHON) benches/deser.py --corner $(CORNER) --rundir $(RUN)/deser_$(CORNER)

dac:
	$(PYTHON) benches/dac.py --corner $(CORNER) --rundir $(RUN)/dac_$(CORNER)

frontend:
	for mode in op noise eye; do \
	  $(PYTHON) benches/frontend.py $$mode --corner $(CORNER) --rundir $(RUN)/frontend_$${mode}_$(CORNER) || exit 1; \
	done

plots:
	$(PYTHON) channel/loss.py --out doc/plots/channel_loss.png --rundir $(RUN)/channel_loss

signoff:
	signoff run signoff/mazvote.toml

pending:
	@cat signoff/pending

clean:
	rm -rf build
