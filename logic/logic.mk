# logic: Icarus image for d_cosim, Yosys netlist and its SPICE view

LOGIC_LIBERTY := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_KIT_SPICE := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

# Power-gating, probe and delay cells have pins or uses that a plain block must not pick up
LOGIC_DONT_USE := $(foreach cell,*lpflow* *probe* *clkdly* *dlygate* *dlymetal* *clkbuf_16 *buf_16,-dont_use $(cell))

LOGIC_SYNTH := read_liberty -lib $(LOGIC_LIBERTY); \
  read_verilog -sv rtl/trova_sar.sv; \
  hierarchy -check -top trova_sar; \
  synth -top trova_sar -flatten; \
  dfflibmap $(LOGIC_DONT_USE) -liberty $(LOGIC_LIBERTY); \
  abc $(LOGIC_DONT_USE) -liberty $(LOGIC_LIBERTY); \
  opt_clean -purge; \
  splitnets -ports; \
  insbuf -buf sky130_fd_sc_hd__buf_2 A X o:*; \
  check -assert -noinit; \
  tee -o build/logic/trova_sar.stat stat -liberty $(LOGIC_LIBERTY); \
  write_verilog -noattr build/logic/trova_sar.v; \
  write_json build/logic/trova_sar.json

.PHONY: logic
logic: build/logic/trova_sar_cosim.vvp build/logic/trova_sar.spice

build/logic/trova_sar_cosim.vvp: rtl/trova_sar_cosim.sv rtl/trova_sar.sv
	@mkdir -p build/logic
	iverilog -g2012 -s trova_sar_cosim -o $@ $^

build/logic/trova_sar.json: rtl/trova_sar.sv logic/logic.mk
	@mkdir -p build/logic
	yosys -q -l build/logic/yosys.log -p '$(LOGIC_SYNTH)'

build/logic/trova_sar.spice: build/logic/trova_sar.json logic/netlist_spice.py
	$(PYTHON) logic/netlist_spice.py --kit $(LOGIC_KIT_SPICE) -o $@ $<
