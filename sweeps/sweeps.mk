# sweeps outside CI: each block at the crossings, mismatch at tt, and the model's linearity

SWEEP_JOBS ?= 3
# each model bench runs two ngspice processes
LINEARITY_JOBS ?= 3
CROSSING_BENCHES ?=
MISMATCH_BENCHES ?= cmp_trip_cm adc_levels

.PHONY: crossings mismatch linearity dynamic shares decisions gate_devices gate_leakage

# A run whose row is missed exits non-zero too, so exit codes are only logged.
# record.py then fails the target for any figure that no run gave.
crossings: all
	@mkdir -p build/crossings
	$(PYTHON) sweeps/record.py pairs sweeps/crossings.toml $(CROSSING_BENCHES) > build/crossings/pairs.txt
	xargs -P $(SWEEP_JOBS) -L 1 sh -c 'signoff sim sweeps/crossings.toml "$$0" --corner "$$1" -j 1 \
	  --out "build/crossings/$$0/$$1" > "build/crossings/$$0.$$1.log" 2>&1; \
	  echo "$$0 at $$1: exit status $$?"' < build/crossings/pairs.txt
	$(PYTHON) sweeps/record.py crossings sweeps/crossings.toml build/crossings doc/crossings.rst

mismatch: all
	@mkdir -p build/mismatch
	for bench in $(MISMATCH_BENCHES); do \
	  signoff sim sweeps/mismatch.toml $$bench --corner tt -j $(SWEEP_JOBS) \
	    --out build/mismatch/$$bench > build/mismatch/$$bench.log 2>&1; \
	  echo "$$bench: exit status $$?"; \
	done
	$(PYTHON) sweeps/record.py mismatch sweeps/mismatch.toml build/mismatch doc/crossings.rst

# the model bench at each corner, then the model's ramp, sines from 10 kHz to 0.95 MHz and the
# mismatch trip tables
linearity: all
	@mkdir -p build/linearity
	printf '%s\n' tt ss_cold ff_hot | xargs -P $(LINEARITY_JOBS) -I{} sh -c 'signoff sim signoff/trova.toml model \
	  --corner {} -j 1 --out build/linearity/{} > build/linearity/{}.log 2>&1; \
	  echo "model at {}: exit status $$?"'
	$(PYTHON) sweeps/linearity.py build/linearity build/mismatch/comparator_trips doc/linearity.rst

# the converter on a 0.95 MHz sine at tt and ss_cold, against the model with make linearity's tables
dynamic: all
	@mkdir -p build/dynamic
	printf '%s\n' tt ss_cold | xargs -P 2 -I{} sh -c 'signoff sim sweeps/dynamic.toml adc_sine \
	  --corner {} -j 1 --out build/dynamic/{} > build/dynamic/{}.log 2>&1; \
	  echo "adc_sine at {}: exit status $$?"'
	$(PYTHON) sweeps/dynamic.py build/dynamic build/linearity doc/linearity.rst

# offset share of each comparator pair at nominal matching, from 1 mV on one gate
shares: all
	@mkdir -p build/shares
	signoff sim sweeps/mismatch.toml cmp_shares --corner tt --samples 0 --out build/shares > build/shares.log 2>&1 \
	  || { cat build/shares.log; exit 1; }
	cat build/shares/spec/cmp_shares/tt/shares.txt

# common mode and residue at every decision of the eight levels at tt
decisions: all
	@mkdir -p build/decisions
	signoff sim signoff/trova.toml adc_levels --corner tt -j 1 --out build/decisions > build/decisions.log 2>&1; \
	  echo "adc_levels at tt: exit status $$?"
	$(PYTHON) sweeps/decisions.py build/decisions/spec/adc_levels/tt/levels_top.txt --vdd 1.8

# the sampling gate's devices per um at four corners: off leakage, on-conductance and channel charge
gate_devices: all
	@mkdir -p build/gate_devices
	printf '%s\n' tt ss_cold ff_hot ff_hot_1v62 | xargs -P $(SWEEP_JOBS) -I{} sh -c 'signoff sim sweeps/gate.toml \
	  gate_devices --corner {} -j 1 --out build/gate_devices/{} > build/gate_devices/{}.log 2>&1 \
	  || { cat build/gate_devices/{}.log; exit 1; }'
	cat build/gate_devices/*.log

# the gate's leakage into TOP_P against its replica's into TOP_N at ff_hot, 100 fixed-seed samples
gate_leakage: all
	@mkdir -p build/gate_leakage
	signoff sim sweeps/gate.toml gate_leakage --corner ff_hot --samples 100 -j $(SWEEP_JOBS) \
	  --out build/gate_leakage > build/gate_leakage.log 2>&1 || { cat build/gate_leakage.log; exit 1; }
	cat build/gate_leakage.log
