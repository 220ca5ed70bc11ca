* NOR2_X2, written by kadelo/netlist.py from cells/NOR2_X2/netlist.py
.SUBCKT NOR2_X2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
Mmna Y A VSS VSS sg13_lv_nmos W=0.98u L=0.13u
Mmnb Y B VSS VSS sg13_lv_nmos W=0.98u L=0.13u
Mmpa1 Y A x1 VDD sg13_lv_pmos W=1.52u L=0.13u
Mmpb1 x1 B VDD VDD sg13_lv_pmos W=1.52u L=0.13u
Mmpa2 Y A x2 VDD sg13_lv_pmos W=1.52u L=0.13u
Mmpb2 x2 B VDD VDD sg13_lv_pmos W=1.52u L=0.13u
.ENDS
