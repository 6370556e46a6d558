# ----------------------------------------------------------------------------
# records.mk: recorded runs outside CI (reach, crossings, mismatch)
# ----------------------------------------------------------------------------
# Each run keeps its own folder under $(RECORDS_OUT); a missed row is a result to
# record, so the crossings go on past a failing bench (make prints it as ignored).

RECORDS_OUT ?= build/records
RECORDS_J   ?= 2
CROSS       := records/crossings.toml
SIM         := signoff sim
CROSS_SIM   = $(SIM) $(CROSS) $(1) --samples 0 -j $(RECORDS_J) --out $(RECORDS_OUT)/crossings/$(1)

.PHONY: reach crossings mismatch-ss-cold running-carrier search-reltol

# review R4: each band's reach about 0.9 V (48 runs a corner), locked corners
reach:
	$(SIM) signoff/kawvo.toml reach --corner tt,ss_cold,ss_hot,ff_hot --samples 0 \
	  -j $(RECORDS_J) --out $(RECORDS_OUT)/reach

# review R19: the tune window against the carrier settled after the bypass opens, codes 0
# and 15 at control 0.3 and 1.5 V (16 runs of 3 us at reltol 1e-5), locked corners
running-carrier:
	$(SIM) signoff/kawvo.toml running --corner $(RUNNING_CORNERS) --at code=0,15 \
	  --at vctrl=0.3,1.5 --samples 0 -j $(RECORDS_J) --out $(RECORDS_OUT)/running
RUNNING_CORNERS ?= tt,ss_cold,ss_hot,ff_hot

# each block's shortest bench once at the crossings that bear on it
crossings:
	-$(call CROSS_SIM,osc) --corner ss_cold_low,ss_hot_low,ff_hot_lowv,sf,fs
	-$(call CROSS_SIM,wake) --corner ss_cold_low,ss_hot_low,ff_hot_lowv,sf,fs --at code=15
	-$(call CROSS_SIM,stress) --corner ff_cold,ss_cold_low,ff_hot_lowv
	-$(call CROSS_SIM,pd) --corner ss_hot_low,ff_hot_lowv,sf,fs
	-$(call CROSS_SIM,loop) --corner ss_cold_low,ss_hot_low,ff_hot_lowv,ff_cold,sf,fs
	-$(call CROSS_SIM,tpole) --corner ss_cold_low,ss_hot_low,ff_hot_lowv,ff_cold,sf,fs

# the osc bench's mismatch run at the slow cold corner: 10 seeded samples; --corner also
# judges main_typical (a row of tt alone) at ss_cold, where it misses by design: ignored
mismatch-ss-cold:
	-$(SIM) signoff/kawvo.toml osc --corner ss_cold --samples 10 -j $(RECORDS_J) \
	  --out $(RECORDS_OUT)/mismatch_ss_cold

# review R25: the transistor search at tt at the bench's own tolerance and at reltol 1e-5
# (KAWVO_RELTOL), then each trial's code and count side by side
SEARCH_RELTOL_OUT = $(RECORDS_OUT)/search_reltol
search-reltol:
	-$(SIM) signoff/kawvo.toml search --corner tt --out $(SEARCH_RELTOL_OUT)/default
	-KAWVO_RELTOL=1e-5 $(SIM) signoff/kawvo.toml search --corner tt \
	  --out $(SEARCH_RELTOL_OUT)/reltol_1e-5
	python3 scripts/search_bench.py --compare $(SEARCH_RELTOL_OUT)/default \
	  $(SEARCH_RELTOL_OUT)/reltol_1e-5
