TROVA eight levels, logic as kit gates
.include $ROOT/spice/trova_core.spice
.include $ROOT/spice/trova_aon.spice
.include $ROOT/build/logic/trova_sar.spice
.include $ROOT/benches/output_loads.sp

.param tclk=41.6667n
.param tfirst=10.25n
* clock edge k is at tfirst + k tclk. The first frame's c0 starts at edge 3, the first
* edge after EN, and SAMPLE falls at c3 falling, edge 6.5
.param tsample0={tfirst + 6.5*tclk}
.param tframe={12*tclk}

* supplies through their own 10 Ohm
vsupply supply 0 {vdd}
rvdd supply vdd 10
rvref supply vref 10

* clock and enable through 50 Ohm
vclk clksrc 0 pulse(0 {vdd} 10n 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
rclk clksrc clk 50
ven ensrc 0 pwl(0 0 100n 0 100.5n {vdd})
ren ensrc en 50

* levels in the order 0 7 1 6 2 5 3 4, each set 5 ns after the previous sampling instant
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
rin vinsrc vin 1k

* converter
xcore vin vref vdd 0 clk en data7 data6 data5 data4 data3 data2 data1 data0 done
+ vsw lclk lrst_n lcmp lsample ltie lcmpclk lpdn6 lpdn5 lpdn4 lpdn3 lpdn2 lpdn1 lpdn0
+ lndn7 lndn6 lndn5 lndn4 lndn3 lndn2 lndn1 lndn0
+ ldata7 ldata6 ldata5 ldata4 ldata3 ldata2 ldata1 ldata0 ldone trova_core
xsar lclk lrst_n lcmp lsample ltie lcmpclk lpdn6 lpdn5 lpdn4 lpdn3 lpdn2 lpdn1 lpdn0
+ lndn7 lndn6 lndn5 lndn4 lndn3 lndn2 lndn1 lndn0
+ ldata7 ldata6 ldata5 ldata4 ldata3 ldata2 ldata1 ldata0 ldone vsw 0 trova_sar

* output loads
xloads data7 data6 data5 data4 data3 data2 data1 data0 done vdd 0 output_loads

* largest step 0.25 ns, as adc_power: at 0.5 ns the kit-gate logic's first code after
* EN rises moved by one (doc/failures.rst, CI time with the sampling network's benches)
.control
save v(done) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(vin) v(xcore.topp) v(xcore.topn) v(lcmpclk) v(lsample) v(xcore.sample) v(xcore.tie) v(xcore.cmpclk) v(lndn7) v(lndn6) v(lpdn6)
tran 0.25n 4240n
set wr_singlescale
set wr_vecnames
wrdata levels.txt v(done) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
wrdata levels_top.txt v(vin) v(xcore.topp) v(xcore.topn) v(lcmpclk) v(lsample) v(xcore.sample) v(xcore.tie) v(xcore.cmpclk) v(lndn7) v(lndn6) v(lpdn6)
.endc
.end
