TROVA supply current at 2 MS/s, logic as kit gates
.include $ROOT/spice/trova_core.spice
.include $ROOT/spice/trova_aon.spice
.include $ROOT/build/logic/trova_sar.spice
.include $ROOT/benches/output_loads.sp

.param tclk=41.6667n
.param level=4
.param fin={0.02 + 0.96*level/7}

* one source, VDD and VREF each through an ammeter and 10 Ohm
vsupply supply 0 {vdd}
vivdd supply supplyvdd 0
rvdd supplyvdd vdd 10
vivref supply supplyvref 0
rvref supplyvref vref 10

* clock and enable through 50 Ohm
vclk clksrc 0 pulse(0 {vdd} 10n 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
rclk clksrc clk 50
ven ensrc 0 pwl(0 0 20n 0 20.5n {vdd})
ren ensrc en 50

vin vinsrc 0 {fin*vdd}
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

* The first sampling instant is at 219 ns and frames repeat every 500 ns, so
* 1.25 us leaves one whole frame after the first one, which is all that the
* average and the droop need with a steady input. The largest step is 0.25 ns:
* at tt it gives 42.36 uA and 12.82 mV against 42.34 uA and 12.89 mV at 0.1 ns
* (doc/failures.rst, CI time with the sampling network's benches).
.control
save i(vivdd) i(vivref) v(lsample) v(done) v(vdd) v(vsw)
tran 0.25n 1.25u
set wr_singlescale
set wr_vecnames
wrdata power.txt i(vivdd) i(vivref) v(lsample) v(done) v(vdd) v(vsw)
.endc
.end
