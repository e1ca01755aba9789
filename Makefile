# ronhold: the track-and-hold, its benches and its sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt

# signoff sim exits 1 both when a run fails and when a figure misses a row at this one corner
# (vce at tt does, against a row that holds only at fast_hot). Only a run that gave no figure,
# which signoff prints as "not measured", or another exit code stops make.
SIM = run() { $(SIGNOFF) sim signoff/ronhold.toml "$$@" > build/sim.log 2>&1; code=$$?; cat build/sim.log; \
	  ! grep -q "not measured" build/sim.log && test $$code -le 1; }; mkdir -p build && run

.PHONY: test pytest signoff layout layout-png main sim sfdr-long trim read-delay crossed crossed-trim duty spectra plots clean

# what CI runs: the measurement tests, every sign-off configuration, then the open list
test: pytest signoff
	@echo "signoff/pending (open items):"
	@sed 's/^/    /' signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# the drawn core, from its script and the kit's PCells
GDS = build/gds/ronhold_core.gds
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout: $(GDS)

$(GDS): layout/ronhold_core.py
	mkdir -p $(dir $@)
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/ronhold_core.py -rd output=$@

# the committed picture of the drawn core
layout-png: $(GDS)
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/plot.py -rd gds=$(GDS) -rd png=doc/ronhold_core_layout.png

# the main job: the full-chain function and sfdr runs at the typical corner
main:
	$(SIM) function --corner tt --samples 0 --out build/main/function
	$(SIM) sfdr --corner tt --samples 0 --out build/main/sfdr

# one bench at one corner while designing: make sim BENCH=holdft CORNER=slow_hot
sim:
	$(SIM) $(BENCH) --corner $(CORNER) --samples 0 --out build/sim/$(BENCH)-$(CORNER)

# the sfdr record after 150 settling cycles, against the thermal start of the usual 16
sfdr-long:
	$(SIM) sfdr --corner tt --samples 0 --at settle_cycles=150 --out build/sim/sfdr-long

# sweep the 16 cancellation codes at tt and commit the best
trim:
	$(PYTHON) scripts/trim.py

# sweep the read delay over the hold phase at every corner and commit the latest safe one
read-delay:
	$(PYTHON) scripts/read_delay.py

# every bench but function once at the crossings beyond the locked corners, outside CI
CROSSED = slow_cold_high,slow_hot_high,fast_cold,fast_cold_low,fast_hot_low,slow_cold_fast_passives,slow_hot_fast_passives,fast_cold_slow_passives,fast_hot_slow_passives
crossed:
	mkdir -p build
	$(SIGNOFF) sim signoff/crossed/ronhold_crossed.toml track sfdr holdft droop acq sparam noise step \
	  --corner $(CROSSED) --samples 0 --out build/crossed > build/crossed.log 2>&1; \
	  code=$$?; cat build/crossed.log; ! grep -q "not measured" build/crossed.log && test $$code -le 1

# the 16 codes at the four passive crossings, one code for each part's two temperatures and
# its feedthrough at the read, into build/ and the Results document only, outside CI
crossed-trim: layout
	$(PYTHON) scripts/crossed_trim.py

# four cores on one shared cq, each tracking 50 ps in every 400 ps in turn, at the four
# corners, outside CI
duty:
	mkdir -p build
	$(SIGNOFF) sim signoff/duty/ronhold_duty.toml duty --corner tt,slow_cold,slow_hot,fast_hot \
	  --samples 0 --out build/duty > build/duty.log 2>&1; \
	  code=$$?; cat build/duty.log; ! grep -q "not measured" build/duty.log && test $$code -le 1

# the model's coherent 4096-point spectra from 0.5 to 4.9 GHz at tt, into the datasheet
spectra:
	$(PYTHON) scripts/spectra.py

# the datasheet's plots from the last whole sign-off run and make spectra;
# RUN names that run under each plot: make plots RUN="signoff run, 2026-12-20"
plots:
	$(PYTHON) scripts/datasheet_plots.py --spec build/signoff/ronhold/spec \
	  --model build/spectra/run/spec/model/tt --run "$(RUN)"

clean:
	rm -rf build
