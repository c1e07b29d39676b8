TROVA sampling switches, injection and hold droop
.include $ROOT/spice/trova_core.spice

* level under test and the final DAC state of its ideal code
.param frac=0.02
.param pd6=0 pd5=0 pd4=0 pd3=0 pd2=0 pd1=0 pd0=0
.param nd6=0 nd5=0 nd4=0 nd3=0 nd2=0 nd1=0 nd0=0
.param tsample=146n tswitch={146n + 20.8n}

vsupply supply 0 {vdd}
rvdd supply vdd 10
rvref supply vref 10
vin vinsrc 0 {frac*vdd}
rin vinsrc vin 1k

* controls through kit buffers, as the clamps drive them
vsample samplesrc 0 pwl(0 {vdd} {tsample} {vdd} {tsample + 0.2n} 0)
xbsample samplesrc 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xsampleb sample 0 0 vdd vdd sampleb sky130_fd_sc_hd__inv_2
vn7 n7src 0 pwl(0 0 {tswitch} 0 {tswitch + 0.2n} {vdd})
xbn7 n7src 0 0 vdd vdd ndn7 sky130_fd_sc_hd__buf_1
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
xbp6 p6src 0 0 vdd vdd pdn6 sky130_fd_sc_hd__buf_1
xbp5 p5src 0 0 vdd vdd pdn5 sky130_fd_sc_hd__buf_1
xbp4 p4src 0 0 vdd vdd pdn4 sky130_fd_sc_hd__buf_1
xbp3 p3src 0 0 vdd vdd pdn3 sky130_fd_sc_hd__buf_1
xbp2 p2src 0 0 vdd vdd pdn2 sky130_fd_sc_hd__buf_1
xbp1 p1src 0 0 vdd vdd pdn1 sky130_fd_sc_hd__buf_1
xbp0 p0src 0 0 vdd vdd pdn0 sky130_fd_sc_hd__buf_1
xbn6 n6src 0 0 vdd vdd ndn6 sky130_fd_sc_hd__buf_1
xbn5 n5src 0 0 vdd vdd ndn5 sky130_fd_sc_hd__buf_1
xbn4 n4src 0 0 vdd vdd ndn4 sky130_fd_sc_hd__buf_1
xbn3 n3src 0 0 vdd vdd ndn3 sky130_fd_sc_hd__buf_1
xbn2 n2src 0 0 vdd vdd ndn2 sky130_fd_sc_hd__buf_1
xbn1 n1src 0 0 vdd vdd ndn1 sky130_fd_sc_hd__buf_1
xbn0 n0src 0 0 vdd vdd ndn0 sky130_fd_sc_hd__buf_1

* sampling network of trova_core, the comparator held in reset as its load
xtgate vin topp sample sampleb vdd 0 trova_tgate
xtie vref topn sampleb vdd trova_tie
xcdacp topp bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 0 trova_cdac
xdrvp 0 pdn6 pdn5 pdn4 pdn3 pdn2 pdn1 pdn0 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vref 0 trova_dacdrv
xcdacn topn bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 0 trova_cdac
xdrvn ndn7 ndn6 ndn5 ndn4 ndn3 ndn2 ndn1 ndn0 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref 0 trova_dacdrv
xtrimn topn 0 sky130_fd_pr__cap_mim_m3_1 W=2.6 L=2.6 MF=1 m=1
cwtopp topp 0 5f
cwtopn topn 0 5f
xcmp topp topn 0 outp outn vdd 0 trova_comparator
xlatch outp outn cmp vdd 0 trova_srlatch

.control
save v(topp) v(topn) v(vdd)
let worst_inj = 0
let worst_droop = 0
* level, then P and N pull-downs of its ideal code (5, 110, 145, 250)
foreach level 0 3 4 7
  if $level = 0
    alterparam frac=0.02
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
  reset
  tran 0.1n 520n
  meas tran vp_before find v(topp) at=145n
  meas tran vn_before find v(topn) at=145n
  meas tran vp_held find v(topp) at=161n
  meas tran vn_held find v(topn) at=161n
  let vdiff = v(topp) - v(topn)
  meas tran vd_start find vdiff at=196n
  meas tran vd_end find vdiff at=496n
  meas tran vref_mean avg v(vdd) from=100n to=140n
  let lsb = vref_mean/256
  let inj = ((vp_held - vp_before) - (vn_held - vn_before))/lsb
  let droop = (vd_end - vd_start)/lsb
  echo "injection_level$level = $&inj"
  echo "droop_level$level = $&droop"
  if abs(inj) > worst_inj
    let worst_inj = abs(inj)
  end
  if abs(droop) > worst_droop
    let worst_droop = abs(droop)
  end
end
echo "inj_lsb = $&worst_inj"
echo "droop_lsb = $&worst_droop"
.endc
.end
