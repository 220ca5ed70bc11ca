* wire loads as the pulse bench states them, with the port loads that are no wire
Xs3 y2 b0 b1 y3 vdd 0 DLYP_X1
Vin in 0 PWL(0 1.2 300p 1.2
+ 340p 0)

* Cw_ lines named in a comment are no load
* Cw_y1 y1 0 99f
Cw_din din 0 4f
Cw_y1 y1 0 2f
Cw_y2 y2 0 0.002p
Cw_y3 y3 0 3000a
Cw_rise_g rise_g 0 2f
Cw_fall_g fall_g 0 2e-15
Cw_rise_n rise_n 0 2fF
Cw_fall fall 0 2f $ inline comment
Cp_rise_n rise_n 0 20f
Cp_fall fall 0 20f
.end
