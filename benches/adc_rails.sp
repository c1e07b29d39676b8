TROVA eight levels, pin stepped to 0 V or VREF after each sampling instant
.include $ROOT/spice/trova_core.spice
.include $ROOT/spice/trova_aon.spice
.include $ROOT/spice/trova_sar_cosim.spice
.include $ROOT/benches/output_loads.sp
.include $ROOT/benches/converter.sp

.param rsource=1k
* 0: each level steps to the rail opposite it, in the order 0 7 1 6 2 5 3 4;
* 1: to the rail nearer it, in the order 7 0 6 1 5 2 4 3
.param nearer=0

* supplies through their own 10 Ohm
vsupply supply 0 {vdd}
rvdd supply vdd 10
rvref supply vref 10

* Conversion i holds its level from its window (c11 falling) to 5 ns after its sampling
* instant, then steps to VREF's source voltage for even i and to 0 V for odd i. The first
* conversion after EN thus sees the pin at VREF
.param twindow={8*tclk}
.param top={7*nearer}
.param f0={0.02 + 0.96*abs(top - 0)/7} f1={0.02 + 0.96*abs(top - 7)/7}
.param f2={0.02 + 0.96*abs(top - 1)/7} f3={0.02 + 0.96*abs(top - 6)/7}
.param f4={0.02 + 0.96*abs(top - 2)/7} f5={0.02 + 0.96*abs(top - 5)/7}
.param f6={0.02 + 0.96*abs(top - 3)/7} f7={0.02 + 0.96*abs(top - 4)/7}
vin vinsrc 0 pwl(0 {f0*vdd}
+ {tsample0 + 0*tframe + 5n} {f0*vdd} {tsample0 + 0*tframe + 6n} {vdd}
+ {tsample0 + 0*tframe + twindow} {vdd} {tsample0 + 0*tframe + twindow + 1n} {f1*vdd}
+ {tsample0 + 1*tframe + 5n} {f1*vdd} {tsample0 + 1*tframe + 6n} 0
+ {tsample0 + 1*tframe + twindow} 0 {tsample0 + 1*tframe + twindow + 1n} {f2*vdd}
+ {tsample0 + 2*tframe + 5n} {f2*vdd} {tsample0 + 2*tframe + 6n} {vdd}
+ {tsample0 + 2*tframe + twindow} {vdd} {tsample0 + 2*tframe + twindow + 1n} {f3*vdd}
+ {tsample0 + 3*tframe + 5n} {f3*vdd} {tsample0 + 3*tframe + 6n} 0
+ {tsample0 + 3*tframe + twindow} 0 {tsample0 + 3*tframe + twindow + 1n} {f4*vdd}
+ {tsample0 + 4*tframe + 5n} {f4*vdd} {tsample0 + 4*tframe + 6n} {vdd}
+ {tsample0 + 4*tframe + twindow} {vdd} {tsample0 + 4*tframe + twindow + 1n} {f5*vdd}
+ {tsample0 + 5*tframe + 5n} {f5*vdd} {tsample0 + 5*tframe + 6n} 0
+ {tsample0 + 5*tframe + twindow} 0 {tsample0 + 5*tframe + twindow + 1n} {f6*vdd}
+ {tsample0 + 6*tframe + 5n} {f6*vdd} {tsample0 + 6*tframe + 6n} {vdd}
+ {tsample0 + 6*tframe + twindow} {vdd} {tsample0 + 6*tframe + twindow + 1n} {f7*vdd}
+ {tsample0 + 7*tframe + 5n} {f7*vdd} {tsample0 + 7*tframe + 6n} 0)
rin vinsrc vin {rsource}

* largest step 0.25 ns, as adc_levels
.control
save v(done) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(vin) v(xcore.topp) v(xcore.topn) v(lcmpclk) v(lsample)
tran 0.25n 4240n
set wr_singlescale
set wr_vecnames
wrdata rails.txt v(done) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
wrdata rails_top.txt v(vin) v(xcore.topp) v(xcore.topn) v(lcmpclk) v(lsample)
.endc
.end
