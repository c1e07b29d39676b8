* Clock, enable and the converter with its logic in Icarus, shared by the converter benches

* frame timing. Clock edge k is at tfirst + k tclk. The first frame's c0 starts at
* edge 3, the first edge after EN, and SAMPLE falls at c3 falling, edge 6.5
.param tclk=41.6667n
.param tfirst=10.25n
.param tframe={12*tclk}
.param tsample0={tfirst + 6.5*tclk}

* clock and enable through 50 Ohm
vclk clksrc 0 pulse(0 {vdd} 10n 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
rclk clksrc clk 50
ven ensrc 0 pwl(0 0 100n 0 100.5n {vdd})
ren ensrc en 50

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
