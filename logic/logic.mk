# logic: Icarus image for d_cosim, and the SPICE view of the routed netlist

LOGIC_KIT := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
LOGIC_KIT_SPICE := $(LOGIC_KIT)/spice/sky130_fd_sc_hd.spice
LOGIC_BLACKBOX := $(LOGIC_KIT)/verilog/sky130_fd_sc_hd__blackbox.v
LOGIC_PORTS := clk rst_n cmp sample tie cmp_clk p_dn n_dn data done

# The kit-gate benches simulate what the flow placed and routed (flow/flow.mk):
# every cell but the fill, and as each net's load the capacitance that the
# flow's OpenRCX extracted from the routed layout.
LOGIC_ROUTED := $(FLOW_RESULTS)/6_final_sim.v
LOGIC_SPEF := $(FLOW_RESULTS)/6_final.spef

LOGIC_READ := read_verilog -lib $(LOGIC_BLACKBOX); \
  read_verilog $(LOGIC_ROUTED); \
  hierarchy -check -top trova_sar; \
  write_json build/logic/trova_sar.json

.PHONY: logic
logic: build/logic/trova_sar_cosim.vvp build/logic/trova_sar.spice

build/logic/trova_sar_cosim.vvp: rtl/trova_sar_cosim.sv rtl/trova_sar.sv
	@mkdir -p build/logic
	iverilog -g2012 -s trova_sar_cosim -o $@ $^

build/logic/trova_sar.json: $(LOGIC_ROUTED)
	@mkdir -p build/logic
	yosys -q -l build/logic/yosys.log -p '$(LOGIC_READ)'

build/logic/trova_sar.spice: build/logic/trova_sar.json $(LOGIC_SPEF) logic/netlist_spice.py
	$(PYTHON) logic/netlist_spice.py --kit $(LOGIC_KIT_SPICE) --ports '$(LOGIC_PORTS)' \
	  --spef $(LOGIC_SPEF) -o $@ $<
