# flow: trova_sar through the stock OpenROAD flow on sky130hd

FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/trova_sar/base
FLOW_LOGS := $(FLOW_WORK)/logs/sky130hd/trova_sar/base
FLOW_INPUTS := rtl/trova_sar.sv $(wildcard flow/*.mk flow/*.tcl flow/*.sdc)
FLOW_REPORTS := $(FLOW_WORK)/reports/sky130hd/trova_sar/base
FLOW_OUTPUTS := $(FLOW_LOGS)/6_report.json $(FLOW_REPORTS)/6_drc.lyrdb \
  $(FLOW_RESULTS)/6_final_sim.v $(FLOW_RESULTS)/6_final.spef
FLOW_MAKE = $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/$(FLOW_WORK)

.PHONY: flow
flow: $(FLOW_OUTPUTS)

# A changed input reruns the whole flow from an empty folder, because the
# flow's own make does not see a changed configuration or hook. Its LVS
# target fails as installed and is left out.
$(FLOW_OUTPUTS) &: $(FLOW_INPUTS)
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set"; exit 1; }
	rm -rf $(FLOW_WORK)
	$(FLOW_MAKE)
	$(FLOW_MAKE) drc
	@for output in $(FLOW_OUTPUTS); do \
	  test -s $$output || { echo "the flow wrote no $$output"; exit 1; }; done
