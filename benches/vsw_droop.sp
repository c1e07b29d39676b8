TROVA logic supply droop over two frames, logic as kit gates
.include $ROOT/spice/trova_core.spice
.include $ROOT/spice/trova_aon.spice
.include $ROOT/build/logic/trova_sar.spice
.include $ROOT/benches/output_loads.sp

.param tclk=41.6667n
.param level=4
.param fin={0.02 + 0.96*level/7}

* supplies through their own 10 Ohm
vsupply supply 0 {vdd}
rvdd supply vdd 10
rvref supply vref 10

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

* Two whole frames, from the first sampling instant to the third. The step
* stays at 0.1 ns as in adc_power, because each drop lasts less than 1 ns
* after a falling clock edge.
* largest step 0.25 ns, as adc_power: at 0.5 ns the kit-gate logic's first code after
* EN rises moved by one (doc/failures.rst, CI time with the sampling network's benches)
.control
save v(vdd) v(vsw) v(lsample)
tran 0.25n 1.3u
let sample_mid = v(lsample) - v(vdd)/2
meas tran tfirst when sample_mid=0 fall=1
meas tran tthird when sample_mid=0 fall=3
let drop = v(vdd) - v(vsw)
meas tran worst max drop from=tfirst to=tthird
let vsw_droop_mv = 1000*worst
echo "vsw_droop_mv = $&vsw_droop_mv"
.endc
.end
