.SUBCKT INV_X1 A Y VDD VSS
Mmn Y A VSS sg13_lv_nmos W=0.74u
.ENDS
