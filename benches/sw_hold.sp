TROVA sampling switches, injection and hold droop
.include $ROOT/spice/trova_core.spice
.include $ROOT/spice/trova_aon.spice

* level under test and the final DAC state of its ideal code
.param frac=0.02 target=0.98
.param pd6=0 pd5=0 pd4=0 pd3=0 pd2=0 pd1=0 pd0=0
.param nd6=0 nd5=0 nd4=0 nd3=0 nd2=0 nd1=0 nd0=0
.param rsource=1k
* tie opens at c3 rising, the gate and the N array's first step at c3 falling, the rest at c4 falling
.param ttie=146n tsample={146n + 20.8n} tswitch={146n + 20.8n + 41.7n}
* pin step to 0.98 or 0.02 VREF, the end farther from the level; the still-pin run puts it past the end
.param tmove=1u

vsupply supply 0 {vdd}
rvdd supply vdd 10
rvref supply vref 10
vin vinsrc 0 pwl(0 {frac*vdd} {tmove} {frac*vdd} {tmove + 1n} {target*vdd})
rin vinsrc vin {rsource}

* clock and enable: two clock edges release the logic reset, then CLK rests low
vclk clksrc 0 pwl(0 0 5n 0 5.5n {vdd} 10n {vdd} 10.5n 0 15n 0 15.5n {vdd} 20n {vdd} 20.5n 0)
rclk clksrc clk 50
ven en 0 {vdd}

* logic-side controls through kit buffers on the switched supply
vtie tiesrc 0 pwl(0 {vdd} {ttie} {vdd} {ttie + 0.2n} 0)
vsample samplesrc 0 pwl(0 {vdd} {tsample} {vdd} {tsample + 0.2n} 0)
vn7 n7src 0 pwl(0 0 {tsample} 0 {tsample + 0.2n} {vdd})
vp6 p6src 0 pwl(0 0 {tswitch} 0 {tswitch + 0.2n} {pd6*vdd})
vp5 p5src 0 pwl(0 0 {tswitch} 0 {tswitch + 0.2n} {pd5*vdd})
vp4 p4src 0 pwl(0 0 {tswitch} 0 {tswitch + 0.2n} {pd4*vdd})
vp3 p3src 0 pwl(0 0 {tswitch} 0 {tswitch + 0.2n} {pd3*vdd})
vp2 p2src 0 pwl(0 0 {tswitch} 0 {tswitch + 0.2n} {pd2*vdd})
vp1 p1src 0 pwl(0 0 {tswitch} 0 {tswitch + 0.2n} {pd1*vdd})
vp0 p0src 0 pwl(0 0 {tswitch} 0 {tswitch + 0.2n} {pd0*vdd})
vn6 n6src 0 pwl(0 0 {tswitch} 0 {tswitch + 0.2n} {nd6*vdd})
vn5 n5src 0 pwl(0 0 {tswitch} 0 {tswitch + 0.2n} {nd5*vdd})
vn4 n4src 0 pwl(0 0 {tswitch} 0 {tswitch + 0.2n} {nd4*vdd})
vn3 n3src 0 pwl(0 0 {tswitch} 0 {tswitch + 0.2n} {nd3*vdd})
vn2 n2src 0 pwl(0 0 {tswitch} 0 {tswitch + 0.2n} {nd2*vdd})
vn1 n1src 0 pwl(0 0 {tswitch} 0 {tswitch + 0.2n} {nd1*vdd})
vn0 n0src 0 pwl(0 0 {tswitch} 0 {tswitch + 0.2n} {nd0*vdd})
xbtie tiesrc 0 0 vsw vsw ltie sky130_fd_sc_hd__buf_2
xbsample samplesrc 0 0 vsw vsw lsample sky130_fd_sc_hd__buf_2
xbn7 n7src 0 0 vsw vsw lndn7 sky130_fd_sc_hd__buf_2
xbp6 p6src 0 0 vsw vsw lpdn6 sky130_fd_sc_hd__buf_2
xbp5 p5src 0 0 vsw vsw lpdn5 sky130_fd_sc_hd__buf_2
xbp4 p4src 0 0 vsw vsw lpdn4 sky130_fd_sc_hd__buf_2
xbp3 p3src 0 0 vsw vsw lpdn3 sky130_fd_sc_hd__buf_2
xbp2 p2src 0 0 vsw vsw lpdn2 sky130_fd_sc_hd__buf_2
xbp1 p1src 0 0 vsw vsw lpdn1 sky130_fd_sc_hd__buf_2
xbp0 p0src 0 0 vsw vsw lpdn0 sky130_fd_sc_hd__buf_2
xbn6 n6src 0 0 vsw vsw lndn6 sky130_fd_sc_hd__buf_2
xbn5 n5src 0 0 vsw vsw lndn5 sky130_fd_sc_hd__buf_2
xbn4 n4src 0 0 vsw vsw lndn4 sky130_fd_sc_hd__buf_2
xbn3 n3src 0 0 vsw vsw lndn3 sky130_fd_sc_hd__buf_2
xbn2 n2src 0 0 vsw vsw lndn2 sky130_fd_sc_hd__buf_2
xbn1 n1src 0 0 vsw vsw lndn1 sky130_fd_sc_hd__buf_2
xbn0 n0src 0 0 vsw vsw lndn0 sky130_fd_sc_hd__buf_2
xlcmpclk 0 0 vsw vsw vhi_lcmpclk lcmpclk sky130_fd_sc_hd__conb_1

* converter core, comparator held in reset; DATA and DONE stay clamped low
xcore vin vref vdd 0 clk en data7 data6 data5 data4 data3 data2 data1 data0 done
+ vsw lclk lrst_n lcmp lsample ltie lcmpclk lpdn6 lpdn5 lpdn4 lpdn3 lpdn2 lpdn1 lpdn0
+ lndn7 lndn6 lndn5 lndn4 lndn3 lndn2 lndn1 lndn0
+ 0 0 0 0 0 0 0 0 0 trova_core

.control
save v(xcore.topp) v(xcore.topn) v(vdd)
let worst_inj = 0
let worst_still = 0
let worst_droop = 0
* made here, before any analysis, so that a later run can read them
let still_end = 0
let still_drift = 0
* level, the pin's step (0.98 or 0.02 VREF, the end farther from it), then P and N pull-downs of its ideal code (5, 110, 145, 250)
foreach level 0 3 4 7
  if $level = 0
    alterparam frac=0.02
    alterparam target=0.98
    alterparam pd6=0
    alterparam pd5=0
    alterparam pd4=0
    alterparam pd3=0
    alterparam pd2=0
    alterparam pd1=1
    alterparam pd0=0
    alterparam nd6=1
    alterparam nd5=1
    alterparam nd4=1
    alterparam nd3=1
    alterparam nd2=1
    alterparam nd1=0
    alterparam nd0=1
  end
  if $level = 3
    alterparam frac=0.431428571
    alterparam target=0.98
    alterparam pd6=0
    alterparam pd5=1
    alterparam pd4=1
    alterparam pd3=0
    alterparam pd2=1
    alterparam pd1=1
    alterparam pd0=1
    alterparam nd6=1
    alterparam nd5=0
    alterparam nd4=0
    alterparam nd3=1
    alterparam nd2=0
    alterparam nd1=0
    alterparam nd0=0
  end
  if $level = 4
    alterparam frac=0.568571429
    alterparam target=0.02
    alterparam pd6=1
    alterparam pd5=0
    alterparam pd4=0
    alterparam pd3=1
    alterparam pd2=0
    alterparam pd1=0
    alterparam pd0=0
    alterparam nd6=0
    alterparam nd5=1
    alterparam nd4=1
    alterparam nd3=0
    alterparam nd2=1
    alterparam nd1=1
    alterparam nd0=1
  end
  if $level = 7
    alterparam frac=0.98
    alterparam target=0.02
    alterparam pd6=1
    alterparam pd5=1
    alterparam pd4=1
    alterparam pd3=1
    alterparam pd2=1
    alterparam pd1=0
    alterparam pd0=1
    alterparam nd6=0
    alterparam nd5=0
    alterparam nd4=0
    alterparam nd3=0
    alterparam nd2=0
    alterparam nd1=1
    alterparam nd0=0
  end

  * still pin: the DAC takes its final state at c4 falling
  alterparam tswitch=208.5n
  alterparam tmove=1u
  reset
  tran 0.1n 520n
  meas tran vp_before find v(xcore.topp) at=165.8n
  meas tran vn_before find v(xcore.topn) at=145n
  meas tran vp_held find v(xcore.topp) at=181.8n
  meas tran vn_held find v(xcore.topn) at=161n
  let vdiff = v(xcore.topp) - v(xcore.topn)
  meas tran vd_start find vdiff at=238n
  meas tran vd_end find vdiff at=496n
  meas tran vd_last find vdiff at=479.3n
  meas tran vref_mean avg v(vdd) from=100n to=140n
  let lsb = vref_mean/256
  let inj = ((vp_held - vp_before) - (vn_held - vn_before))/lsb
  let still = (vd_end - vd_start)/lsb
  echo "injection_level$level = $&inj"
  echo "droop_still_level$level = $&still"
  if abs(inj) > worst_inj
    let worst_inj = abs(inj)
  end
  if abs(still) > worst_still
    let worst_still = abs(still)
  end
  let still_end = vd_last
  let still_drift = (vd_end - vd_start)*272.3/258

  * Moving pin. The DAC takes its final state 1.5 ns after the sampling instant, once
  * the gate is off, so that the plates sit where the last decisions find them, and the
  * pin steps 5 ns after that instant. At the last decision (c11 rising) the still run
  * holds the same charge and DAC state, having drifted for 270.8 ns since its own DAC
  * edge (before it TOP_P sits at the pin and leaks nothing). Its value there, less its
  * drift over 272.3 ns, is the held difference at the sampling instant
  alterparam tswitch=168.3n
  alterparam tmove=171.8n
  reset
  tran 0.1n 520n
  let vdiff = v(xcore.topp) - v(xcore.topn)
  meas tran vm_end find vdiff at=479.3n
  meas tran vref_mean avg v(vdd) from=100n to=140n
  let lsb = vref_mean/256
  let droop = (vm_end - still_end + still_drift)/lsb
  echo "droop_level$level = $&droop"
  if abs(droop) > worst_droop
    let worst_droop = abs(droop)
  end
end
echo "inj_lsb = $&worst_inj"
echo "droop_still_lsb = $&worst_still"
echo "droop_lsb = $&worst_droop"
.endc
.end
