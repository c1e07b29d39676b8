TROVA top-plate fixed capacitance in units
.include $ROOT/spice/trova_core.spice
.include $ROOT/spice/trova_aon.spice

.param ttie=146n tsample={146n + 20.8n} tp={250n}

vsupply supply 0 {vdd}
rvdd supply vdd 10
rvref supply vref 10
vin vinsrc 0 {vdd/2}
rin vinsrc vin 1k

* clock and enable: two clock edges release the logic reset, then CLK rests low
vclk clksrc 0 pwl(0 0 5n 0 5.5n {vdd} 10n {vdd} 10.5n 0 15n 0 15.5n {vdd} 20n {vdd} 20.5n 0)
rclk clksrc clk 50
ven en 0 {vdd}

* logic-side controls through kit buffers on the switched supply
vtie tiesrc 0 pwl(0 {vdd} {ttie} {vdd} {ttie + 0.2n} 0)
vsample samplesrc 0 pwl(0 {vdd} {tsample} {vdd} {tsample + 0.2n} 0)
vn7 n7src 0 pwl(0 0 {tsample} 0 {tsample + 0.2n} {vdd})
vp6 p6src 0 pwl(0 0 {tp} 0 {tp + 0.2n} {vdd})
xbtie tiesrc 0 0 vsw vsw ltie sky130_fd_sc_hd__buf_2
xbsample samplesrc 0 0 vsw vsw lsample sky130_fd_sc_hd__buf_2
xbn7 n7src 0 0 vsw vsw lndn7 sky130_fd_sc_hd__buf_2
xbp6 p6src 0 0 vsw vsw lpdn6 sky130_fd_sc_hd__buf_2
xlpdn5 0 0 vsw vsw vhi_lpdn5 lpdn5 sky130_fd_sc_hd__conb_1
xlpdn4 0 0 vsw vsw vhi_lpdn4 lpdn4 sky130_fd_sc_hd__conb_1
xlpdn3 0 0 vsw vsw vhi_lpdn3 lpdn3 sky130_fd_sc_hd__conb_1
xlpdn2 0 0 vsw vsw vhi_lpdn2 lpdn2 sky130_fd_sc_hd__conb_1
xlpdn1 0 0 vsw vsw vhi_lpdn1 lpdn1 sky130_fd_sc_hd__conb_1
xlpdn0 0 0 vsw vsw vhi_lpdn0 lpdn0 sky130_fd_sc_hd__conb_1
xlndn6 0 0 vsw vsw vhi_lndn6 lndn6 sky130_fd_sc_hd__conb_1
xlndn5 0 0 vsw vsw vhi_lndn5 lndn5 sky130_fd_sc_hd__conb_1
xlndn4 0 0 vsw vsw vhi_lndn4 lndn4 sky130_fd_sc_hd__conb_1
xlndn3 0 0 vsw vsw vhi_lndn3 lndn3 sky130_fd_sc_hd__conb_1
xlndn2 0 0 vsw vsw vhi_lndn2 lndn2 sky130_fd_sc_hd__conb_1
xlndn1 0 0 vsw vsw vhi_lndn1 lndn1 sky130_fd_sc_hd__conb_1
xlndn0 0 0 vsw vsw vhi_lndn0 lndn0 sky130_fd_sc_hd__conb_1
xlcmpclk 0 0 vsw vsw vhi_lcmpclk lcmpclk sky130_fd_sc_hd__conb_1

* converter core, comparator held in reset; DATA and DONE stay clamped low
xcore vin vref vdd 0 clk en data7 data6 data5 data4 data3 data2 data1 data0 done
+ vsw lclk lrst_n lcmp lsample ltie lcmpclk lpdn6 lpdn5 lpdn4 lpdn3 lpdn2 lpdn1 lpdn0
+ lndn7 lndn6 lndn5 lndn4 lndn3 lndn2 lndn1 lndn0
+ 0 0 0 0 0 0 0 0 0 trova_core

.control
save v(xcore.topp) v(xcore.topn) v(vref)
tran 0.1n 330n
* TOP_N is read just before its step, so that what the off gate leaks into it while it
* floats stays out of the figure
meas tran vn_before find v(xcore.topn) at=166n
meas tran vn_after find v(xcore.topn) at=240n
meas tran vp_before find v(xcore.topp) at=240n
meas tran vp_after find v(xcore.topp) at=320n
meas tran vref_n find v(vref) at=240n
meas tran vref_p find v(vref) at=320n
* A switched capacitor of k units moves its plate by VREF k/C, where C = 255 u + fixed part.
let fixed_n = 128*vref_n/(vn_before - vn_after) - 255
let fixed_p = 64*vref_p/(vp_before - vp_after) - 255
echo "fixed_n_units = $&fixed_n"
echo "fixed_p_units = $&fixed_p"
.endc
.end
