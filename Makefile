# ronhold: the track-and-hold, its benches and its sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt

.PHONY: test pytest signoff main sim trim plots clean

# what CI runs: the measurement tests, every sign-off configuration, then the open list
test: pytest signoff
	@echo "signoff/pending (open items):"
	@sed 's/^/    /' signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# the main job: the full-chain function and sfdr runs at the typical corner
main:
	$(SIGNOFF) sim signoff/ronhold.toml function --corner tt --samples 0 --out build/main/function
	$(SIGNOFF) sim signoff/ronhold.toml sfdr --corner tt --samples 0 --out build/main/sfdr

# one bench at one corner while designing: make sim BENCH=holdft CORNER=slow_hot
sim:
	$(SIGNOFF) sim signoff/ronhold.toml $(BENCH) --corner $(CORNER) --samples 0 --out build/sim/$(BENCH)-$(CORNER)

# sweep the 16 cancellation codes at tt and commit the best
trim:
	$(PYTHON) scripts/trim.py

clean:
	rm -rf build
