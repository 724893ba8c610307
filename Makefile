# MAZVOTE build and test

PYTHON ?= python3
CORNER ?= typical
RUN ?= build/run

.PHONY: all deps test lane strike deser dac voter offset frontend afe-start trim hbt-vce model-fit codes logic plots lane-plots signoff pending clean

all: test

# Install the pinned Python packages the benches and tests import
deps:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

# Unit tests, one worker a core unless TEST_JOBS says otherwise
# Workers take tests two at first and then one at a time, so the long tests
# that tests/conftest.py puts first start on separate workers.
TEST_JOBS ?= auto

test:
	$(PYTHON) -m pytest -q -n $(TEST_JOBS) --maxschedchunk 1 --durations=15 tests

# Typical transistor lane, PRBS7, with its results printed
lane:
	$(PYTHON) benches/lane.py --corner $(CORNER) --rundir $(RUN)/lane_$(CORNER)

strike:
	$(PYTHON) benches/lane.py --strike --corner $(CORNER) --rundir $(RUN)/strike_$(CORNER)

deser:
	$(PYTHON) benches/deser.py --corner $(CORNER) --rundir $(RUN)/deser_$(CORNER)

dac:
	$(PYTHON) benches/dac.py --corner $(CORNER) --rundir $(RUN)/dac_$(CORNER)

# Voter at every select code
voter:
	$(PYTHON) benches/voter.py --corner $(CORNER) --rundir $(RUN)/voter_$(CORNER)

# Sampler offset over 20 mismatch samples, as the offset rows run it
offset:
	signoff sim signoff/mazvote.toml offset --samples 20 -j 2

frontend:
	for mode in op noise eye; do \
	  $(PYTHON) benches/frontend.py $$mode --corner $(CORNER) --rundir $(RUN)/frontend_$${mode}_$(CORNER) || exit 1; \
	done

# Front end powered up from zero, as the afe_start rows run it
afe-start:
	signoff sim signoff/mazvote.toml afe_start --corner $(CORNER) --out $(RUN)/afe_start_$(CORNER)

# One sub-receiver with a mismatched sampler, untrimmed and trimmed
trim:
	$(PYTHON) benches/trim.py --corner $(CORNER) --rundir $(RUN)/trim_$(CORNER)

# Collector-emitter voltage of every HBT from the lane's block solves
hbt-vce:
	$(PYTHON) benches/hbt_vce.py --corner $(CORNER) --rundir $(RUN)/hbt_vce_$(CORNER)

# Sub-receiver model parameters and the eye check against the transistors
model-fit:
	$(PYTHON) benches/model_fit.py --corner $(CORNER) --rundir $(RUN)/model_fit_$(CORNER)

# Sampler codes that the logic finds on a fresh fit, all six required
codes:
	$(PYTHON) benches/model_fit.py --for-lane --corner $(CORNER) --rundir $(RUN)/codes_$(CORNER)
	$(PYTHON) benches/find_codes.py $(RUN)/codes_$(CORNER)/model_params.txt \
	  --rundir $(RUN)/codes_$(CORNER)/find_codes --require 6

# Logic bench on the lane model, and the Icarus reset test
logic:
	$(PYTHON) benches/logic.py --rundir $(RUN)/logic

plots:
	$(PYTHON) channel/loss.py --out doc/plots/channel_loss.png --rundir $(RUN)/channel_loss

# Eye and strike plots from the lane and strike runs above
lane-plots:
	$(PYTHON) benches/plot_lane.py $(RUN)/lane_$(CORNER) --out doc/plots/eye_lane_$(CORNER).png
	$(PYTHON) benches/plot_lane.py $(RUN)/strike_$(CORNER) --strike --out doc/plots/strike_$(CORNER).png

signoff:
	signoff run signoff/mazvote.toml

pending:
	@cat signoff/pending

clean:
	rm -rf build

include rtl/rtl.mk
include model/model.mk
