* Pre-emphasis pulses: the block's path at every code, isolated edges and 6 Gb/s patterns
* signoff supplies the extracted netlists of the drawn cells; make bench-cells writes the
* path study's INV_X2 driver, which is not a library cell.
.include $ROOT/build/benches/cells.sp

.param b1=0 b0=0

Vdd vdd 0 {vdd}
Vb1 b1 0 {b1 * vdd}
Vb0 b0 0 {b0 * vdd}

* din through the inverting driver, 40 ps ramps, as in the path study: a rise at 300 ps and a
* fall at 1500 ps, then a 010 bit from 2700 ps and a 101 bit from 5100 ps, one unit interval
* (166.667 ps) each
Vin in 0 PWL(0 {vdd} 300p {vdd} 340p 0 1500p 0 1540p {vdd} 2700p {vdd} 2740p 0 2866.667p 0
+ 2906.667p {vdd} 4500p {vdd} 4540p 0 5100p 0 5140p {vdd} 5266.667p {vdd} 5306.667p 0 6300p 0)

Xdrv in din vdd 0 INV_X2
Xs1 din b0 b1 y1 vdd 0 DLYP_X1
Xs2 y1 b0 b1 y2 vdd 0 DLYP_X1
Xs3 y2 b0 b1 y3 vdd 0 DLYP_X1
Xnand din y3 rise_g vdd 0 NAND2_X2
Xnor din y3 fall_g vdd 0 NOR2_X2
Xbr rise_g rise_n vdd 0 BUF_X2
Xbf fall_g fall vdd 0 BUF_X2

* Wire load of each net. The routed block must stay under these (pulse_wire_load), and
* kadelo/wireload.py reads them from the Cw_ lines.
Cw_din din 0 4f
Cw_y1 y1 0 2f
Cw_y2 y2 0 2f
Cw_y3 y3 0 3f
Cw_rise_g rise_g 0 2f
Cw_fall_g fall_g 0 2f
Cw_rise_n rise_n 0 2f
Cw_fall fall 0 2f

* output-stage gate on each port
Cp_rise_n rise_n 0 20f
Cp_fall fall 0 20f

.control
* one run for each code, 00 01 10 11; a run keeps its mismatch sample across reset
let width_rise_n = vector(4)
let width_fall = vector(4)
let first_010 = vector(4)
let second_010 = vector(4)
let first_101 = vector(4)
let second_101 = vector(4)
let code = 0
foreach bit1 0 1
  foreach bit0 0 1
    alterparam b1 = $bit1
    alterparam b0 = $bit0
    reset
    tran 1p 6300p 0 2p
    let supply = v(vdd)[0]
    let half = supply / 2

    * a pulse that never crosses half of VDD inside its 1200 ps window is 0 ps wide
    meas tran din_r when v(din)=$&half rise=1
    meas tran rise_low min v(rise_n) from=$&din_r to=1500p
    let width = 0
    if rise_low < half
      meas tran rise_front when v(rise_n)=$&half fall=1 td=$&din_r
      meas tran rise_back when v(rise_n)=$&half rise=1 td=$&rise_front
      if rise_back > 1.5e-9
        echo error: the rise_n pulse after the rising din does not end inside its window
        quit 1
      end
      let width = (rise_back - rise_front) * 1e12
    end
    let const.width_rise_n[const.code] = width

    meas tran din_f when v(din)=$&half fall=1
    meas tran fall_high max v(fall) from=$&din_f to=2700p
    let width = 0
    if fall_high > half
      meas tran fall_front when v(fall)=$&half rise=1 td=$&din_f
      meas tran fall_back when v(fall)=$&half fall=1 td=$&fall_front
      if fall_back > 2.7e-9
        echo error: the fall pulse after the falling din does not end inside its window
        quit 1
      end
      let width = (fall_back - fall_front) * 1e12
    end
    let const.width_fall[const.code] = width

    * Peaks as shares of VDD. The 010 bit fires rise_n and its end fires fall one unit
    * interval later; the 101 bit fires fall first and then rise_n.
    meas tran low_010 min v(rise_n) from=2700p to=3900p
    meas tran high_010 max v(fall) from=2700p to=3900p
    meas tran high_101 max v(fall) from=5100p to=6300p
    meas tran low_101 min v(rise_n) from=5100p to=6300p
    let const.first_010[const.code] = (supply - low_010) / supply
    let const.second_010[const.code] = high_010 / supply
    let const.first_101[const.code] = high_101 / supply
    let const.second_101[const.code] = (supply - low_101) / supply
    let const.code = const.code + 1
  end
end
setplot const

* figures over the four codes
let widths = vector(8)
let firsts = vector(8)
let peaks = vector(16)
let k = 0
while k < 4
  let widths[2 * k] = width_rise_n[k]
  let widths[2 * k + 1] = width_fall[k]
  let firsts[2 * k] = first_010[k]
  let firsts[2 * k + 1] = first_101[k]
  let peaks[4 * k] = first_010[k]
  let peaks[4 * k + 1] = second_010[k]
  let peaks[4 * k + 2] = first_101[k]
  let peaks[4 * k + 3] = second_101[k]
  let k = k + 1
end
let width_min = vecmin(widths)
let width_max = vecmax(widths)
let fastest = vector(2)
let fastest[0] = width_rise_n[3]
let fastest[1] = width_fall[3]
let width_fastest_max = vecmax(fastest)
let peak_min = vecmin(peaks)
let first_peak_min = vecmin(firsts)
echo width_min_ps = $&width_min
echo width_fastest_max_ps = $&width_fastest_max
echo width_max_ps = $&width_max
echo peak_min_ratio = $&peak_min
echo first_peak_min_ratio = $&first_peak_min

* each code's figures, for the datasheet and reports/pulse.md
let value = width_rise_n[0]
echo width_rise_n_00_ps = $&value
let value = width_fall[0]
echo width_fall_00_ps = $&value
let value = first_010[0]
echo first_010_00_ratio = $&value
let value = second_010[0]
echo second_010_00_ratio = $&value
let value = first_101[0]
echo first_101_00_ratio = $&value
let value = second_101[0]
echo second_101_00_ratio = $&value
let value = width_rise_n[1]
echo width_rise_n_01_ps = $&value
let value = width_fall[1]
echo width_fall_01_ps = $&value
let value = first_010[1]
echo first_010_01_ratio = $&value
let value = second_010[1]
echo second_010_01_ratio = $&value
let value = first_101[1]
echo first_101_01_ratio = $&value
let value = second_101[1]
echo second_101_01_ratio = $&value
let value = width_rise_n[2]
echo width_rise_n_10_ps = $&value
let value = width_fall[2]
echo width_fall_10_ps = $&value
let value = first_010[2]
echo first_010_10_ratio = $&value
let value = second_010[2]
echo second_010_10_ratio = $&value
let value = first_101[2]
echo first_101_10_ratio = $&value
let value = second_101[2]
echo second_101_10_ratio = $&value
let value = width_rise_n[3]
echo width_rise_n_11_ps = $&value
let value = width_fall[3]
echo width_fall_11_ps = $&value
let value = first_010[3]
echo first_010_11_ratio = $&value
let value = second_010[3]
echo second_010_11_ratio = $&value
let value = first_101[3]
echo first_101_11_ratio = $&value
let value = second_101[3]
echo second_101_11_ratio = $&value
.endc
.end
