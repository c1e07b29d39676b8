TROVA 0.95 MHz sine through 1 kOhm, logic through d_cosim
.include $ROOT/spice/trova_core.spice
.include $ROOT/spice/trova_aon.spice
.include $ROOT/spice/trova_sar_cosim.spice
.include $ROOT/benches/output_loads.sp

.param tclk=41.6667n
* 1949 cycles in 4096 conversions at 2 MS/s, -0.5 dBFS about VDD/2; the phase is at time zero
.param fsine={1949/4096*2meg} amplitude={10**(-0.5/20)*vdd/2} phase=17.19

* supplies through their own 10 Ohm
vsupply supply 0 {vdd}
rvdd supply vdd 10
rvref supply vref 10

* clock and enable through 50 Ohm
vclk clksrc 0 pulse(0 {vdd} 10n 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
rclk clksrc clk 50
ven ensrc 0 pwl(0 0 100n 0 100.5n {vdd})
ren ensrc en 50

* sine source through 1 kOhm
vin vinsrc 0 sin({vdd/2} {amplitude} {fsine} 0 0 {phase})
rin vinsrc vin 1k

* converter
xcore vin vref vdd 0 clk en data7 data6 data5 data4 data3 data2 data1 data0 done
+ vsw lclk lrst_n lcmp lsample ltie lcmpclk lpdn6 lpdn5 lpdn4 lpdn3 lpdn2 lpdn1 lpdn0
+ lndn7 lndn6 lndn5 lndn4 lndn3 lndn2 lndn1 lndn0
+ ldata7 ldata6 ldata5 ldata4 ldata3 ldata2 ldata1 ldata0 ldone trova_core
xsar lclk lrst_n lcmp lsample ltie lcmpclk lpdn6 lpdn5 lpdn4 lpdn3 lpdn2 lpdn1 lpdn0
+ lndn7 lndn6 lndn5 lndn4 lndn3 lndn2 lndn1 lndn0
+ ldata7 ldata6 ldata5 ldata4 ldata3 ldata2 ldata1 ldata0 ldone vsw 0 trova_sar_cosim

* output loads
xloads data7 data6 data5 data4 data3 data2 data1 data0 done vdd 0 output_loads

* 17 conversions: the first samples at 302 ns and the last code comes out near 8.65 us
* largest step 0.25 ns: the residues at the 64 decisions of adc_levels agree with
* those at 0.1 ns within 0.002 LSB; at 0.5 ns the Icarus logic fell out of step with
* ngspice in some mismatch samples (doc/failures.rst, CI time with the sampling network's benches)
.control
save v(done) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(vinsrc) v(xcore.topp) v(xcore.sample)
tran 0.25n 8700n
set wr_singlescale
set wr_vecnames
wrdata sine.txt v(done) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
wrdata sine_top.txt v(vinsrc) v(xcore.topp) v(xcore.sample)
.endc
.end
