TROVA power-down current and first conversion after enable, logic as kit gates
.include $ROOT/spice/trova_core.spice
.include $ROOT/spice/trova_aon.spice
.include $ROOT/build/logic/trova_sar.spice
.include $ROOT/benches/output_loads.sp

.param tclk=41.6667n
* CLK crosses mid-supply rising at 10.25 ns + k tclk
.param tedge={10.25n + 9*tclk}
.param tmid={10.25n + 33.5*tclk}
.param thigh={17*tclk}
.param f0={0.02 + 0.96*0/7} f7={0.02 + 0.96*7/7}

* one source, VDD and VREF each through an ammeter and 10 Ohm
vsupply supply 0 {vdd}
vivdd supply supplyvdd 0
rvdd supplyvdd vdd 10
vivref supply supplyvref 0
rvref supplyvref vref 10

* CLK runs throughout
vclk clksrc 0 pulse(0 {vdd} 10n 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
rclk clksrc clk 50

* EN low for the first 0.39 us, which leaves five whole CLK cycles of power-down
* after 0.1 us, then crossing mid-supply 0.05 ns before CLK's rising edge 9. It
* rises again halfway between edges 33 and 34, where CLK falls, so the clock gate
* sees both inputs move together.
ven ensrc 0 pwl(0 0
+ {tedge - 0.3n} 0 {tedge + 0.2n} {vdd}
+ {tedge + thigh} {vdd} {tedge + thigh + 0.5n} 0
+ {tmid - 0.25n} 0 {tmid + 0.25n} {vdd})
ren ensrc en 50

* level 0 for the first conversion, level 7 once EN has fallen
vin vinsrc 0 pwl(0 {f0*vdd} {tedge + thigh + 2n} {f0*vdd} {tedge + thigh + 3n} {f7*vdd})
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
save i(vivdd) i(vivref) v(en) v(clk) v(done) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
tran 0.25n 2.135u
set wr_singlescale
set wr_vecnames
wrdata powerdown.txt i(vivdd) i(vivref) v(en) v(clk) v(done) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
.endc
.end
