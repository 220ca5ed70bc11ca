* DLYP_X1 three-stage chain, schematic level, CORNER VDDV V TEMPC C

.lib cornerMOSlv.lib MOSLIB
.include dlyp_x1.sp

.param vdd=VDDV
.temp TEMPC

VDD vdd 0 {vdd}
VB0 b0 0 0
VB1 b1 0 0

* 20 ps straight ramp, 0 to 100 %
VIN in 0 PULSE(0 {vdd} 100p 20p 20p 1.5n 4n)

X1 in y1 b0 b1 vdd 0 dlyp_x1
X2 y1 y2 b0 b1 vdd 0 dlyp_x1
X3 y2 y3 b0 b1 vdd 0 dlyp_x1
CL y3 0 4f

.control
let vdd = VDDV
let half = vdd/2
foreach code 00 01 10 11
  if $code = 00
    alter VB1 dc = 0
    alter VB0 dc = 0
  end
  if $code = 01
    alter VB1 dc = 0
    alter VB0 dc = $&vdd
  end
  if $code = 10
    alter VB1 dc = $&vdd
    alter VB0 dc = 0
  end
  if $code = 11
    alter VB1 dc = $&vdd
    alter VB0 dc = $&vdd
  end
  tran 1p 3.2n 0 1p
  meas tran t_inrise trig v(in) val=$&half rise=1 targ v(y3) val=$&half fall=1
  meas tran t_infall trig v(in) val=$&half fall=1 targ v(y3) val=$&half rise=1
  let rise_ps = t_inrise*1e12
  let fall_ps = t_infall*1e12
  echo "RESULT CORNER code $code inrise_ps $&rise_ps infall_ps $&fall_ps"
  destroy all
end
quit
.endc

.end
