* BUF_X2, written by kadelo/netlist.py from cells/BUF_X2/netlist.py
.SUBCKT BUF_X2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
Mmn1 x A VSS VSS sg13_lv_nmos W=0.98u L=0.13u
Mmp1 x A VDD VDD sg13_lv_pmos W=1.52u L=0.13u
Mmn2a Y x VSS VSS sg13_lv_nmos W=0.98u L=0.13u
Mmp2a Y x VDD VDD sg13_lv_pmos W=1.52u L=0.13u
Mmn2b Y x VSS VSS sg13_lv_nmos W=0.98u L=0.13u
Mmp2b Y x VDD VDD sg13_lv_pmos W=1.52u L=0.13u
.ENDS
