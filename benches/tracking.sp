TROVA input tracking after a step from either rail
.include $ROOT/spice/trova_core.spice
.include $ROOT/spice/trova_aon.spice

* source step at the start of the window, which the switch sees as SAMPLE rises
.param start=0 target=60 rsource=1k
.param tsettle=150n thold=170n twindow=166.7n

vsupply supply 0 {vdd}
rvdd supply vdd 10
rvref supply vref 10
vin vinsrc 0 pwl(0 {start*vdd} {thold} {start*vdd} {thold + 0.5n} {target*vdd/100})
rin vinsrc vin {rsource}

* clock and enable: two clock edges release the logic reset, then CLK rests low
vclk clksrc 0 pwl(0 0 5n 0 5.5n {vdd} 10n {vdd} 10.5n 0 15n 0 15.5n {vdd} 20n {vdd} 20.5n 0)
rclk clksrc clk 50
ven en 0 {vdd}

* SAMPLE: settle on the rail, hold 20 ns, then the tracking window
vsample samplesrc 0 pwl(0 {vdd} {tsettle} {vdd} {tsettle + 0.2n} 0 {thold} 0 {thold + 0.2n} {vdd}
+ {thold + twindow} {vdd} {thold + twindow + 0.2n} 0)
xbsample samplesrc 0 0 vsw vsw lsample sky130_fd_sc_hd__buf_2
xbtie samplesrc 0 0 vsw vsw ltie sky130_fd_sc_hd__buf_2
xlpdn6 0 0 vsw vsw vhi_lpdn6 lpdn6 sky130_fd_sc_hd__conb_1
xlpdn5 0 0 vsw vsw vhi_lpdn5 lpdn5 sky130_fd_sc_hd__conb_1
xlpdn4 0 0 vsw vsw vhi_lpdn4 lpdn4 sky130_fd_sc_hd__conb_1
xlpdn3 0 0 vsw vsw vhi_lpdn3 lpdn3 sky130_fd_sc_hd__conb_1
xlpdn2 0 0 vsw vsw vhi_lpdn2 lpdn2 sky130_fd_sc_hd__conb_1
xlpdn1 0 0 vsw vsw vhi_lpdn1 lpdn1 sky130_fd_sc_hd__conb_1
xlpdn0 0 0 vsw vsw vhi_lpdn0 lpdn0 sky130_fd_sc_hd__conb_1
xlndn7 0 0 vsw vsw vhi_lndn7 lndn7 sky130_fd_sc_hd__conb_1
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
save v(xcore.topp) v(vinsrc) v(vref) v(samplesrc)
let worst = 0
* targets span the weak region of the gate, where neither device has much overdrive
* target in percent of VDD
foreach target 35 45 50 55 60 65 70 80
  foreach start 0 1
    alterparam target = $target
    alterparam start = $start
    reset
    tran 0.2n 360n
    let sample_edge = v(samplesrc) - 0.99*v(vref)
    meas tran tsample when sample_edge=0 fall=last
    meas tran vtop find v(xcore.topp) at=tsample
    meas tran vsource find v(vinsrc) at=tsample
    meas tran vref_mean avg v(vref) from=170n to=330n
    let error = (vtop - vsource)*256/vref_mean
    echo "error from rail $start to $target percent of VDD: $&error LSB"
    if abs(error) > worst
      let worst = abs(error)
    end
    destroy all
  end
end
echo "lag_lsb = $&worst"
.endc
.end
