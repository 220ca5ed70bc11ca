* Rails of the tap and the fill cell: DC current from VDD to VSS through each
Vtap vdd_tap 0 {vdd}
Vfill vdd_fill 0 {vdd}
Xtap vdd_tap 0 TAP
Xfill vdd_fill 0 FILL1
.control
op
let tap = abs(i(vtap)) * 1e12
let fill = abs(i(vfill)) * 1e12
echo tap_current_pa = $&tap
echo fill_current_pa = $&fill
.endc
.end
