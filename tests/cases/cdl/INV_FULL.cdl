* an inverter whose devices fill their rows exactly
.SUBCKT INV_FULL A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
Mmn Y A VSS VSS sg13_lv_nmos W=0.98u L=0.13u
Mmp Y A VDD VDD sg13_lv_pmos W=1.52u L=0.13u
.ENDS
