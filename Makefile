# ebb-quad: one PAM4 write-data lane on ASAP7. `make help` lists the targets.
# Long sweeps are targets of their own; their results are recorded in docs/runs.md.
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/ebb_quad.toml
CORNER ?= tt

.PHONY: help setup lane test pytest signoff pending sim-channel sim-driver sim-pi sim-lane \
        sweep-pi sweep-threshold plots clean

help:
	@echo "make setup            install what the project uses (apt and pip) and check the tools"
	@echo "make lane             the main job: the transistor lane at tt (errors, eye, energy, plots)"
	@echo "make test             the tests: pytest, signoff run (whole), then signoff/pending"
	@echo "make sim-BENCH        one bench at one corner (CORNER=tt): channel driver pi lane"
	@echo "make sweep-pi         the lane run whose eye centre and clock edges choose the PI code"
	@echo "make sweep-threshold  the lane run whose levels choose the six threshold codes"
	@echo "make plots            the committed plots (channel loss, eye at tt)"

setup:
	bash tools/setup.sh

# The main job: the whole transistor lane at the typical corner, then its plots.
lane: sim-lane plots

# The tests, as CI runs them.
test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

sim-%:
	signoff sim $(CONFIG) $* --corner $(CORNER)

sweep-pi sweep-threshold:
	SIGNOFF_SWEEP=$@ signoff sim $(CONFIG) lane --corner $(CORNER)

plots:
	$(PYTHON) channel/plot_loss.py
	$(PYTHON) benches/plot_eye.py

clean:
	rm -rf build
