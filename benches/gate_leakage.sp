TROVA sampling gate, leakage into the held plates with the pin at VREF
* both plates near ground, as at level 0's last decisions; gate off
vvdd vdd 0 {vdd}
vpin pin 0 {vdd}
vtopp topp 0 0.04
vtopn topn 0 0.04
xgate pin topp topn 0 vdd vdd 0 trova_tgate

.control
op
let leak_p = i(vtopp)*1e9
let leak_n = i(vtopn)*1e9
let leak_diff = leak_p - leak_n
echo "leak_p_na = $&leak_p"
echo "leak_n_na = $&leak_n"
echo "leak_diff_na = $&leak_diff"
.endc
.end
