# ----------------------------------------------------------------------------
# blocks.mk: block benches in plain ngspice, outside signoff
# ----------------------------------------------------------------------------
#   make blocks          buf_div.sp and loop.sp at tt, as written; fails on any ngspice error
#   make blocks-pd       power-down current of buffer + divider at ff_hot (1.89 V, 85 C, low)
#   make blocks-pd-split power-down current of each block of the macro at ff_hot
#   make blocks-corners  buf_div.sp (340/400/480 MHz, 0.35/0.6 V per side) and loop.sp at
#                        tt, ss_hot, ss_cold, ff_hot
#   make blocks-crossings loop.sp and buf_div.sp (400 MHz, 0.35 V) at the crossings
# Logs and the loop's loop.dat go to $(BLOCKS_OUT).

BLOCKS_OUT ?= build/blocks
BLOCKS_ERR := ^error|[^a-z]error[: ]|Transient op|no such (vector|variable)|timestep too small|singular matrix|aborted

.PHONY: blocks blocks-pd blocks-pd-split blocks-corners blocks-crossings

# one deck, as written (tt): ngspice must exit 0, print no error and print figures
define blocks_run
	@mkdir -p $(BLOCKS_OUT)
	cd $(BLOCKS_OUT) && ngspice -b $(abspath $(1)) > $(notdir $(1)).log 2>&1 \
	  || { echo "ngspice failed: $(BLOCKS_OUT)/$(notdir $(1)).log"; exit 1; }
	@if grep -qiE '$(BLOCKS_ERR)' $(BLOCKS_OUT)/$(notdir $(1)).log; then \
	  grep -iE '$(BLOCKS_ERR)' $(BLOCKS_OUT)/$(notdir $(1)).log | head -5; \
	  echo "ngspice reported an error: $(BLOCKS_OUT)/$(notdir $(1)).log"; exit 1; fi
	@grep -E '^[a-z0-9_]+ = [-+0-9.eE]+$$' $(BLOCKS_OUT)/$(notdir $(1)).log \
	  || { echo "no figures in $(BLOCKS_OUT)/$(notdir $(1)).log"; exit 1; }
endef

blocks:
	$(call blocks_run,benches/blocks/buf_div.sp)
	$(call blocks_run,benches/loop.sp)
	@for f in loop.dat vfol_filt_0.3.dat vfol_filt_0.9.dat vfol_filt_1.5.dat \
	  vfol_byp_0.3.dat vfol_byp_0.9.dat vfol_byp_1.5.dat; do \
	  test -s $(BLOCKS_OUT)/$$f || { echo "$$f not written"; exit 1; }; done
	SIGNOFF_DIR=$(abspath $(BLOCKS_OUT)) python3 scripts/post_loop.py

blocks-pd:
	BLOCKS_OUT=$(abspath $(BLOCKS_OUT)) benches/blocks/run_corner.sh benches/blocks/pd.sp ff_hot

blocks-pd-split:
	for c in 0 15; do BLOCKS_OUT=$(abspath $(BLOCKS_OUT)) \
	  benches/blocks/run_corner.sh benches/blocks/pd_split.sp ff_hot code=$$c; done

blocks-corners:
	@set -e; export BLOCKS_OUT=$(abspath $(BLOCKS_OUT)); \
	for c in tt ss_hot ss_cold ff_hot; do \
	  benches/blocks/run_corner.sh benches/loop.sp $$c; \
	  for f in 340e6 400e6 480e6; do for a in 0.35 0.6; do \
	    benches/blocks/run_corner.sh benches/blocks/buf_div.sp $$c fin=$$f amp=$$a; \
	  done; done; \
	done

blocks-crossings:
	@set -e; export BLOCKS_OUT=$(abspath $(BLOCKS_OUT)); \
	for c in ss_cold_low ff_hot_lowv sf fs; do \
	  benches/blocks/run_corner.sh benches/loop.sp $$c; \
	  benches/blocks/run_corner.sh benches/blocks/buf_div.sp $$c amp=0.35; \
	done
