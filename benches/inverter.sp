* INV_X1 switching threshold: the input level at which the output equals it
Vdd vdd 0 {vdd}
Vin a 0 0
X1 a y vdd 0 INV_X1

.control
op
let top = v(vdd)
dc vin 0 $&top 0.1m
meas dc vm when v(y)=v(a)
let vm_ratio = vm / v(vdd)[0]
echo vm_ratio = $&vm_ratio
.endc
.end
