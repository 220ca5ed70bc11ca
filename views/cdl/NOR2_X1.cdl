* NOR2_X1, written by kadelo/netlist.py from cells/NOR2_X1/netlist.py
.SUBCKT NOR2_X1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
Mmna Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
Mmnb Y B VSS VSS sg13_lv_nmos W=0.74u L=0.13u
Mmpa Y A x VDD sg13_lv_pmos W=1.12u L=0.13u
Mmpb x B VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS
