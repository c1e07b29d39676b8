TROVA inputs a quarter LSB inside codes 127 and 251, pin stepped to 0.98 or 0.02 VREF while each converts
.include $ROOT/spice/trova_core.spice
.include $ROOT/spice/trova_aon.spice
.include $ROOT/spice/trova_sar_cosim.spice
.include $ROOT/benches/output_loads.sp
.include $ROOT/benches/converter.sp

.param rsource=1k

* supplies through their own 10 Ohm
vsupply supply 0 {vdd}
rvdd supply vdd 10
rvref supply vref 10

* inputs in LSB either side of the centres of codes 127 and 251, below the carries into 128 and 252
.param lsb={vdd/256}
.param input0=127.25 input1=251.25 input2=127.75 input3=251.75
.param railhigh={0.98*vdd} raillow={0.02*vdd}
.param twindow={8*tclk}

* as adc_ends: each input is followed from its sampling instant + 5 ns to the next window
* by 0.98 or 0.02 VREF, whichever is farther from it
vin vinsrc 0 pwl(0 {railhigh}
+ {tfirst + 3*tclk} {railhigh} {tfirst + 3*tclk + 1n} {input0*lsb}
+ {tsample0 + 0*tframe + 5n} {input0*lsb} {tsample0 + 0*tframe + 6n} {railhigh}
+ {tsample0 + 0*tframe + twindow} {railhigh} {tsample0 + 0*tframe + twindow + 1n} {input1*lsb}
+ {tsample0 + 1*tframe + 5n} {input1*lsb} {tsample0 + 1*tframe + 6n} {raillow}
+ {tsample0 + 1*tframe + twindow} {raillow} {tsample0 + 1*tframe + twindow + 1n} {input2*lsb}
+ {tsample0 + 2*tframe + 5n} {input2*lsb} {tsample0 + 2*tframe + 6n} {railhigh}
+ {tsample0 + 2*tframe + twindow} {railhigh} {tsample0 + 2*tframe + twindow + 1n} {input3*lsb}
+ {tsample0 + 3*tframe + 5n} {input3*lsb} {tsample0 + 3*tframe + 6n} {raillow})
rin vinsrc vin {rsource}

* largest step 0.25 ns: the residues at the 64 decisions of adc_levels agree with
* those at 0.1 ns within 0.002 LSB; at 0.5 ns the Icarus logic fell out of step with
* ngspice in some mismatch samples (doc/failures.rst, CI time with the sampling network's benches)
.control
save v(done) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(vin) v(xcore.topp) v(xcore.topn) v(lcmpclk) v(lsample)
tran 0.25n 2240n
set wr_singlescale
set wr_vecnames
wrdata carries.txt v(done) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
wrdata carries_top.txt v(vin) v(xcore.topp) v(xcore.topn) v(lcmpclk) v(lsample)
.endc
.end
