# Kawvo: 400 MHz LC VCO macro in SKY130. Targets (README.md):
#   make setup     Python packages the project imports (scipy, matplotlib, pytest)
#   make main      the main job: the whole circuit at typical (osc bench, tt, schematic)
#   make test      the project's own tests: measurement code, logic benches, d_cosim hook
#   make build     what the sign-off run needs built: the d_cosim image of the logic
#   make signoff   signoff run signoff/kawvo.toml (every check, every corner)
#   make pending   print signoff/pending
# Recorded runs outside CI (doc/design_review.rst): make review-runs
# Block-level decks of the buffer and divider: mk/blocks.mk; logic: mk/rtl.mk.

PYTHON ?= python3
export TMPDIR ?= /tmp

.PHONY: setup main test build signoff pending review-runs datasheet-plots

setup:
	$(PYTHON) -m pip install --quiet scipy matplotlib pytest

main: build
	signoff sim signoff/kawvo.toml osc --corner tt

test: rtl-selftest rtl-test rtl-lint cosim-smoke
	$(PYTHON) -m pytest -q tests

build: cosim

signoff: build
	signoff run signoff/kawvo.toml

pending:
	@cat signoff/pending

# Recorded runs outside CI (doc/design_review.rst): the C-V of the varactor at tt and ss_cold
# (review R2; the cv bench has no row, so signoff run does not run it).
review-runs: build
	signoff sim signoff/kawvo.toml cv --corner tt
	signoff sim signoff/kawvo.toml cv --corner ss_cold

# doc/img/*.png from the waveforms of the last signoff run (build/signoff/kawvo/spec)
datasheet-plots:
	$(PYTHON) scripts/plot_datasheet.py

include mk/*.mk
