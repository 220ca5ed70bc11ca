* NAND2_X1, written by kadelo/netlist.py from cells/NAND2_X1/netlist.py
.SUBCKT NAND2_X1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
Mmna Y A x VSS sg13_lv_nmos W=0.74u L=0.13u
Mmnb x B VSS VSS sg13_lv_nmos W=0.74u L=0.13u
Mmpa Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
Mmpb Y B VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS
