# ----------------------------------------------------------------------------
# Makefile: build, test and sign off the Kawvo VCO macro
# ----------------------------------------------------------------------------
# setup main test build signoff pending; recorded runs: review-runs, datasheet-plots,
# mk/records.mk (reach, crossings, mismatch-ss-cold, running-carrier), mk/blocks.mk, mk/layout.mk, mk/rtl.mk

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
	signoff run signoff/core.toml
	signoff run signoff/buf.toml
	signoff run signoff/div.toml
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
