* DLYP_X1 code order: three-stage chain loaded by the pulse gates, as in the pre-emphasis path study
* signoff supplies the extracted netlists of the drawn cells; make bench-cells writes the
* study's INV_X2 driver, which is not a library cell.
.include $ROOT/build/benches/cells.sp

.param b1=0 b0=0

Vdd vdd 0 {vdd}
Vb1 b1 0 {b1 * vdd}
Vb0 b0 0 {b0 * vdd}
* din rises at 300 ps and falls at 1500 ps through the driver, 40 ps ramps
Vin in 0 PWL(0 {vdd} 300p {vdd} 340p 0 1500p 0 1540p {vdd})

Xdrv in din vdd 0 INV_X2
Xs1 din b0 b1 y1 vdd 0 DLYP_X1
Xs2 y1 b0 b1 y2 vdd 0 DLYP_X1
Xs3 y2 b0 b1 y3 vdd 0 DLYP_X1
Xnand din y3 rise_g vdd 0 NAND2_X2
Xnor din y3 fall_g vdd 0 NOR2_X2
Xbr rise_g rise_n vdd 0 BUF_X2
Xbf fall_g fall vdd 0 BUF_X2

* the study's wire loads, and 20 fF of output-stage gate on each port
Cw_din din 0 4f
Cw_y1 y1 0 2f
Cw_y2 y2 0 2f
Cw_y3 y3 0 3f
Cw_rise_g rise_g 0 2f
Cw_fall_g fall_g 0 2f
Cw_rise_n rise_n 0 2f
Cw_fall fall 0 2f
Cp_rise_n rise_n 0 20f
Cp_fall fall 0 20f

.control
* one run for each code, 00 01 10 11; a run keeps its mismatch sample across reset
let chain_rise = vector(4)
let chain_fall = vector(4)
let middle_rise = vector(4)
let middle_fall = vector(4)
let code = 0
foreach bit1 0 1
  foreach bit0 0 1
    alterparam b1 = $bit1
    alterparam b0 = $bit0
    reset
    tran 1p 2700p 0 2p
    let half = v(vdd)[0] / 2
    meas tran din_r when v(din)=$&half rise=1
    meas tran y1_f when v(y1)=$&half fall=1
    meas tran y2_r when v(y2)=$&half rise=1
    meas tran y3_f when v(y3)=$&half fall=1
    meas tran din_f when v(din)=$&half fall=1
    meas tran y1_r when v(y1)=$&half rise=1
    meas tran y2_f when v(y2)=$&half fall=1
    meas tran y3_r when v(y3)=$&half rise=1
    let const.chain_rise[const.code] = (y3_f - din_r) * 1e12
    let const.chain_fall[const.code] = (y3_r - din_f) * 1e12
    let const.middle_rise[const.code] = (y2_r - y1_f) * 1e12
    let const.middle_fall[const.code] = (y2_f - y1_r) * 1e12
    let const.code = const.code + 1
  end
end
setplot const

* steps between neighbouring codes, slower code first: positive while in order
let middle_steps = vector(6)
let chain_steps = vector(6)
let k = 0
while k < 3
  let middle_steps[k] = middle_rise[k] - middle_rise[k + 1]
  let middle_steps[k + 3] = middle_fall[k] - middle_fall[k + 1]
  let chain_steps[k] = chain_rise[k] - chain_rise[k + 1]
  let chain_steps[k + 3] = chain_fall[k] - chain_fall[k + 1]
  let k = k + 1
end
let step_min = vecmin(middle_steps)
let chain_step_min = vecmin(chain_steps)
let chain_rise_01_10 = chain_rise[1] - chain_rise[2]
let chain_fall_01_10 = chain_fall[1] - chain_fall[2]
echo step_min_ps = $&step_min
echo chain_step_min_ps = $&chain_step_min
echo chain_rise_01_10_ps = $&chain_rise_01_10
echo chain_fall_01_10_ps = $&chain_fall_01_10
let chain_rise_00 = chain_rise[0]
let chain_rise_11 = chain_rise[3]
echo chain_rise_00_ps = $&chain_rise_00
echo chain_rise_11_ps = $&chain_rise_11
.endc
.end
