# ----------------------------------------------------------------------------
# flow.mk: place and route of the band-search logic
# ----------------------------------------------------------------------------
#   make flow   ORFS (sky130hd) on rtl/kawvo_cal.sv into build/flow; prints
#               setup_slack_ns, hold_slack_ns and violations (flow/run_flow.sh)

FLOW_B := build/flow

.PHONY: flow

flow:
	bash flow/run_flow.sh $(FLOW_B)
