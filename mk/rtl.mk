# mk/rtl.mk: the band search logic (rtl/kawvo_cal.sv).
#   make rtl-test      compile and run both Icarus benches; prints
#                      failures = N and unknown_outputs = N. Fails when a
#                      bench does not compile or run, or a figure is missing;
#                      a non-zero figure is a result, not a failed run.
#   make rtl-check     rtl-test, and fails unless both figures are 0.
#   make rtl-lint      verilator --lint-only -Wall, and Yosys synth (read_slang)
#   make rtl-selftest  tests of tests/rtl/figures.sh on tests/cases/rtl/
#   make cosim         build/cosim/kawvo_cal.vvp and kawvo_cal_vvp.inc for
#                      benches/cosim/kawvo_cal.inc (d_cosim, ngspice 45)
#   make cosim-smoke   cosim, then tests/rtl/cosim_smoke.sp; fails unless
#                      cosim_ok = 1
# Build products go under build/rtl and build/cosim.

RTL_PDK      ?= $(if $(PDK_ROOT),$(PDK_ROOT),/opt/pdk)
RTL_SCV      := $(RTL_PDK)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
# Kit cell models: functional, no power pins, zero delay. Read as libraries
# (-l), so only the clock gate sky130_fd_sc_hd__dlclkp_1 is elaborated.
RTL_CELLS    := -l $(RTL_SCV)/primitives.v -l $(RTL_SCV)/sky130_fd_sc_hd.v
RTL_BBOX     := $(RTL_SCV)/sky130_fd_sc_hd__blackbox.v
RTL_IVFLAGS  := -g2012 -DFUNCTIONAL -DUNIT_DELAY=
RTL_B        := build/rtl
RTL_CB       := build/cosim
RTL_SRC      := rtl/kawvo_cal.sv
RTL_FIG      := tests/rtl/figures.sh

.PHONY: rtl-test rtl-check rtl-lint rtl-selftest cosim cosim-smoke rtl-kit

rtl-kit:
	@test -f $(RTL_SCV)/sky130_fd_sc_hd.v && test -f $(RTL_SCV)/primitives.v \
	  || { echo "rtl: kit cell models not found under $(RTL_SCV) (RTL_PDK=$(RTL_PDK))" >&2; exit 1; }

$(RTL_B) $(RTL_CB):
	mkdir -p $@

$(RTL_B)/tb_kawvo_cal.vvp: $(RTL_SRC) tests/rtl/tb_kawvo_cal.sv | rtl-kit $(RTL_B)
	iverilog $(RTL_IVFLAGS) -s tb_kawvo_cal -o $@ $(RTL_SRC) tests/rtl/tb_kawvo_cal.sv $(RTL_CELLS)

$(RTL_B)/tb_reset.vvp: $(RTL_SRC) tests/rtl/tb_reset.sv | rtl-kit $(RTL_B)
	iverilog $(RTL_IVFLAGS) -s tb_reset -o $@ $(RTL_SRC) tests/rtl/tb_reset.sv $(RTL_CELLS)

# vvp exits non-zero on $fatal (a broken bench); its figures are then absent.
rtl-test: $(RTL_B)/tb_kawvo_cal.vvp $(RTL_B)/tb_reset.vvp
	@rm -f $(RTL_B)/tb_kawvo_cal.log $(RTL_B)/tb_reset.log
	@timeout 600 vvp -n $(RTL_B)/tb_kawvo_cal.vvp > $(RTL_B)/tb_kawvo_cal.log 2>&1 \
	  || { tail -5 $(RTL_B)/tb_kawvo_cal.log; echo "rtl-test: tb_kawvo_cal did not run to its end" >&2; exit 1; }
	@timeout 600 vvp -n $(RTL_B)/tb_reset.vvp > $(RTL_B)/tb_reset.log 2>&1 \
	  || { tail -5 $(RTL_B)/tb_reset.log; echo "rtl-test: tb_reset did not run to its end" >&2; exit 1; }
	@grep '^FAIL' $(RTL_B)/tb_kawvo_cal.log || true
	@sh $(RTL_FIG) $(RTL_B)/tb_kawvo_cal.log failures
	@grep '^failed cases:' $(RTL_B)/tb_kawvo_cal.log
	@sh $(RTL_FIG) $(RTL_B)/tb_reset.log unknown_outputs

rtl-check: rtl-test
	@MAX0=1 sh $(RTL_FIG) $(RTL_B)/tb_kawvo_cal.log failures > /dev/null
	@MAX0=1 sh $(RTL_FIG) $(RTL_B)/tb_reset.log unknown_outputs > /dev/null
	@echo "rtl-check: both figures 0"

# Lint: the kit's stub of the clock gate is read as a library (-v) and its
# empty body waived by rtl/kawvo_cal.vlt. Yosys reads the same stub, a
# blackbox, so the cell stays an instance of sky130_fd_sc_hd__dlclkp_1.
rtl-lint: | rtl-kit $(RTL_B)
	verilator --lint-only -Wall --top-module kawvo_cal rtl/kawvo_cal.vlt $(RTL_SRC) -v $(RTL_BBOX)
	verilator --lint-only -Wall --top-module kawvo_cal_cosim rtl/kawvo_cal.vlt $(RTL_SRC) rtl/kawvo_cal_cosim.sv -v $(RTL_BBOX)
	TMPDIR=/tmp yosys -p "read_slang $(RTL_BBOX) $(RTL_SRC) --top kawvo_cal; synth -top kawvo_cal; stat" > $(RTL_B)/yosys.log 2>&1 \
	  || { tail -20 $(RTL_B)/yosys.log; echo "rtl-lint: yosys failed" >&2; exit 1; }
	@grep -q 'sky130_fd_sc_hd__dlclkp_1' $(RTL_B)/yosys.log \
	  || { echo "rtl-lint: clock gate missing from the netlist" >&2; exit 1; }
	@awk '/Printing statistics/{n++} n==2 && /\$$_(S?DFF|DLATCH|ALDFF)/{s+=$$1} END{print "rtl-lint: flip-flops after synth = " s}' $(RTL_B)/yosys.log

# Known-answer tests of the figure reader: one good log, one with 3
# failures (read, and refused under MAX0), and three bad logs that must fail.
rtl-selftest:
	@set -e; d=tests/cases/rtl; \
	out=$$(sh $(RTL_FIG) $$d/figures_ok.log failures); [ "$$out" = "failures = 0" ]; \
	out=$$(sh $(RTL_FIG) $$d/figures_three.log failures); [ "$$out" = "failures = 3" ]; \
	! MAX0=1 sh $(RTL_FIG) $$d/figures_three.log failures > /dev/null 2>&1; \
	for c in missing garbled twice; do \
	  ! sh $(RTL_FIG) $$d/figures_$$c.log failures > /dev/null 2>&1 || { echo "rtl-selftest: $$c accepted" >&2; exit 1; }; \
	done; \
	! sh $(RTL_FIG) $$d/no_such.log failures > /dev/null 2>&1; \
	! $(MAKE) --no-print-directory rtl-kit RTL_PDK=/nokit > /dev/null 2>&1; \
	echo "rtl-selftest: 8 cases as expected"

# d_cosim build: the wrapper as the only top (its ports are the interface).
$(RTL_CB)/kawvo_cal.vvp: $(RTL_SRC) rtl/kawvo_cal_cosim.sv | rtl-kit $(RTL_CB)
	iverilog $(RTL_IVFLAGS) -s kawvo_cal_cosim -o $@ $(RTL_SRC) rtl/kawvo_cal_cosim.sv $(RTL_CELLS)

$(RTL_CB)/kawvo_cal_vvp.inc: benches/cosim/kawvo_cal_vvp.inc.in $(RTL_CB)/kawvo_cal.vvp
	sed 's|@VVP@|$(abspath $(RTL_CB)/kawvo_cal.vvp)|' $< > $@

cosim: $(RTL_CB)/kawvo_cal.vvp $(RTL_CB)/kawvo_cal_vvp.inc
	@test -f /usr/local/lib/ngspice/ivlng.so && test -f /usr/local/lib/ngspice/ivlng.vpi \
	  || { echo "cosim: ngspice's ivlng.so / ivlng.vpi not in /usr/local/lib/ngspice" >&2; exit 1; }

# A missing .vvp is no ngspice error (the outputs stay low), so the deck's
# own result line decides.
cosim-smoke: cosim
	@rm -f $(RTL_CB)/cosim_smoke.log
	@cd $(RTL_CB) && timeout 300 ngspice -b $(CURDIR)/tests/rtl/cosim_smoke.sp > cosim_smoke.log 2>&1 \
	  || { tail -20 cosim_smoke.log; echo "cosim-smoke: ngspice failed" >&2; exit 1; }
	@grep '^cosim_' $(RTL_CB)/cosim_smoke.log
	@grep -q '^cosim_ok = 1$$' $(RTL_CB)/cosim_smoke.log \
	  || { echo "cosim-smoke: expected code 15, busy 0, done 1, error 0" >&2; exit 1; }
