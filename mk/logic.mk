# ----------------------------------------------------------------------------
# logic.mk: the band search logic as kit-cell transistors
# ----------------------------------------------------------------------------
#   make logic-cells   build/logic/kawvo_cal_cells.spice, for benches/pd.sp

LOGIC_PDK  ?= $(if $(PDK_ROOT),$(PDK_ROOT),/opt/pdk)
LOGIC_KIT  := $(LOGIC_PDK)/sky130A/libs.ref/sky130_fd_sc_hd
LOGIC_LIB  := $(LOGIC_KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_BBOX := $(LOGIC_KIT)/verilog/sky130_fd_sc_hd__blackbox.v
LOGIC_CDL  := $(LOGIC_KIT)/spice/sky130_fd_sc_hd.spice
LOGIC_B    := build/logic
LOGIC_V    := $(LOGIC_B)/kawvo_cal_cells.v
LOGIC_SP   := $(LOGIC_B)/kawvo_cal_cells.spice

# cells not to map to: probes, low-power-flow, spare, tri-state, delay and physical cells
LOGIC_DONT := $(foreach c,*probe* *lpflow* *sparecell* *ebufn* *einv* *dly* *clkdlybuf* \
                *diode* *decap* *fill* *tap*,-dont_use $(c))

# Yosys: the clock gate stays the kit's instance (blackbox); flops and gates from the tt
# Liberty; constants to tie cells; a buffer where two ports would share a net; flops
# named after their outputs (benches/pd.sp sets their storing nodes).
LOGIC_YS := read_slang $(LOGIC_BBOX) rtl/kawvo_cal.sv --top kawvo_cal; \
  synth -top kawvo_cal -flatten; \
  dfflibmap -liberty $(LOGIC_LIB) $(LOGIC_DONT); \
  abc -liberty $(LOGIC_LIB) $(LOGIC_DONT); \
  setundef -zero; splitnets; \
  hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
  opt_clean -purge; \
  insbuf -buf sky130_fd_sc_hd__buf_1 A X; \
  read_liberty -lib -ignore_miss_dir -setattr blackbox $(LOGIC_LIB); \
  rename -wire -suffix _reg t:sky130_fd_sc_hd__df*; \
  check -assert; \
  stat -liberty $(LOGIC_LIB); \
  write_verilog -noattr -noexpr -nohex -nodec $(LOGIC_V)

.PHONY: logic-cells logic-kit

logic-kit:
	@for f in $(LOGIC_LIB) $(LOGIC_BBOX) $(LOGIC_CDL); do test -f $$f \
	  || { echo "logic: $$f not found (LOGIC_PDK=$(LOGIC_PDK))" >&2; exit 1; }; done

$(LOGIC_V): rtl/kawvo_cal.sv mk/logic.mk | logic-kit
	@mkdir -p $(LOGIC_B)
	TMPDIR=/tmp yosys -p "$(LOGIC_YS)" > $(LOGIC_B)/yosys.log 2>&1 \
	  || { tail -20 $(LOGIC_B)/yosys.log; rm -f $@; echo "logic: yosys failed" >&2; exit 1; }
	@grep -q 'sky130_fd_sc_hd__dlclkp_1' $@ \
	  || { rm -f $@; echo "logic: clock gate missing from the gate netlist" >&2; exit 1; }

$(LOGIC_SP): $(LOGIC_V) scripts/cells2spice.py | logic-kit
	python3 scripts/cells2spice.py $(LOGIC_V) $(LOGIC_CDL) --dirs $(LOGIC_BBOX) \
	  --name kawvo_cal_cells --about "Yosys (mk/logic.mk) from rtl/kawvo_cal.sv" -o $@

logic-cells: $(LOGIC_SP)

# benches/pd.sp includes the logic: build it with the rest
build: logic-cells
