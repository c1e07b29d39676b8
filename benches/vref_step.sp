TROVA levels 0 and 7 with VREF steady and with VREF 5 mV lower while each converts
.include $ROOT/spice/trova_core.spice
.include $ROOT/spice/trova_aon.spice
.include $ROOT/spice/trova_sar_cosim.spice
.include $ROOT/benches/output_loads.sp
.include $ROOT/benches/converter.sp

.param rsource=1k vstep=5m
.param twindow={8*tclk}
.param ts3={tsample0 + 3*tframe} ts4={tsample0 + 4*tframe}

* VDD and VREF each from its own source through 10 Ohm. VREF's source steps down
* from 5 ns after the sampling instants of frames 3 and 4 to their next windows
vsupply supply 0 {vdd}
rvdd supply vdd 10
vrefsupply refsupply 0 pwl(0 {vdd}
+ {ts3 + 5n} {vdd} {ts3 + 6n} {vdd - vstep} {ts3 + twindow} {vdd - vstep} {ts3 + twindow + 1n} {vdd}
+ {ts4 + 5n} {vdd} {ts4 + 6n} {vdd - vstep} {ts4 + twindow} {vdd - vstep} {ts4 + twindow + 1n} {vdd})
rvref refsupply vref 10

* levels 7 0 7 0 7, each set 5 ns after the previous sampling instant. The first
* frame only gives levels 0 and 7 the same history in both pairs (frames 1 and 3, 2 and 4)
.param f0=0.02 f7=0.98
vin vinsrc 0 pwl(0 {f7*vdd}
+ {tsample0 + 0*tframe + 5n} {f7*vdd} {tsample0 + 0*tframe + 6n} {f0*vdd}
+ {tsample0 + 1*tframe + 5n} {f0*vdd} {tsample0 + 1*tframe + 6n} {f7*vdd}
+ {tsample0 + 2*tframe + 5n} {f7*vdd} {tsample0 + 2*tframe + 6n} {f0*vdd}
+ {tsample0 + 3*tframe + 5n} {f0*vdd} {tsample0 + 3*tframe + 6n} {f7*vdd}
+ {tsample0 + 4*tframe + 5n} {f7*vdd} {tsample0 + 4*tframe + 6n} {f0*vdd})
rin vinsrc vin {rsource}

* largest step 0.25 ns: the residues at the 64 decisions of adc_levels agree with
* those at 0.1 ns within 0.002 LSB; at 0.5 ns the Icarus logic fell out of step with
* ngspice in some mismatch samples (doc/failures.rst, CI time with the sampling network's benches)
.control
save v(done) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(vin) v(vref) v(xcore.topp) v(xcore.topn) v(lcmpclk) v(lsample)
tran 0.25n 2740n
set wr_singlescale
set wr_vecnames
wrdata vref.txt v(done) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
wrdata vref_top.txt v(vin) v(vref) v(xcore.topp) v(xcore.topn) v(lcmpclk) v(lsample)
.endc
.end
