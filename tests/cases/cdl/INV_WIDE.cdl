* an inverter whose NMOS is one grid step wider than its row
.SUBCKT INV_WIDE A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
Mmn Y A VSS VSS sg13_lv_nmos W=0.985u L=0.13u
Mmp Y A VDD VDD sg13_lv_pmos W=1.52u L=0.13u
.ENDS
