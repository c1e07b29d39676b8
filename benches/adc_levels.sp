TROVA eight levels, logic through d_cosim
.include $ROOT/spice/trova_core.spice
.include $ROOT/spice/trova_aon.spice
.include $ROOT/spice/trova_sar_cosim.spice
.include $ROOT/benches/output_loads.sp
.include $ROOT/benches/converter.sp

.param rsource=1k

* supplies through their own 10 Ohm
vsupply supply 0 {vdd}
rvdd supply vdd 10
rvref supply vref 10

* levels in the order 0 7 1 6 2 5 3 4, each set 5 ns after the previous sampling instant
* (SAMPLE falling at c3 falling), so the pin moves while every frame converts
.param f0={0.02 + 0.96*0/7} f7={0.02 + 0.96*7/7} f1={0.02 + 0.96*1/7} f6={0.02 + 0.96*6/7}
.param f2={0.02 + 0.96*2/7} f5={0.02 + 0.96*5/7} f3={0.02 + 0.96*3/7} f4={0.02 + 0.96*4/7}
vin vinsrc 0 pwl(0 {f0*vdd}
+ {tsample0 + 0*tframe + 5n} {f0*vdd} {tsample0 + 0*tframe + 6n} {f7*vdd}
+ {tsample0 + 1*tframe + 5n} {f7*vdd} {tsample0 + 1*tframe + 6n} {f1*vdd}
+ {tsample0 + 2*tframe + 5n} {f1*vdd} {tsample0 + 2*tframe + 6n} {f6*vdd}
+ {tsample0 + 3*tframe + 5n} {f6*vdd} {tsample0 + 3*tframe + 6n} {f2*vdd}
+ {tsample0 + 4*tframe + 5n} {f2*vdd} {tsample0 + 4*tframe + 6n} {f5*vdd}
+ {tsample0 + 5*tframe + 5n} {f5*vdd} {tsample0 + 5*tframe + 6n} {f3*vdd}
+ {tsample0 + 6*tframe + 5n} {f3*vdd} {tsample0 + 6*tframe + 6n} {f4*vdd})
rin vinsrc vin {rsource}

* largest step 0.25 ns: the residues at the 64 decisions of adc_levels agree with
* those at 0.1 ns within 0.002 LSB; at 0.5 ns the Icarus logic fell out of step with
* ngspice in some mismatch samples (doc/failures.rst, CI time with the sampling network's benches)
.control
save v(done) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(vin) v(xcore.topp) v(xcore.topn) v(lcmpclk) v(lsample)
tran 0.25n 4240n
set wr_singlescale
set wr_vecnames
wrdata levels.txt v(done) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
wrdata levels_top.txt v(vin) v(xcore.topp) v(xcore.topn) v(lcmpclk) v(lsample)
.endc
.end
