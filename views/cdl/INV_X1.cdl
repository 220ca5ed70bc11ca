* INV_X1, written by kadelo/netlist.py from cells/INV_X1/netlist.py
.SUBCKT INV_X1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
Mmn Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
Mmp Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS
