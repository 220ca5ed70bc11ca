* NAND2_X2, written by kadelo/netlist.py from cells/NAND2_X2/netlist.py
.SUBCKT NAND2_X2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
Mmna1 Y A x1 VSS sg13_lv_nmos W=0.98u L=0.13u
Mmnb1 x1 B VSS VSS sg13_lv_nmos W=0.98u L=0.13u
Mmna2 Y A x2 VSS sg13_lv_nmos W=0.98u L=0.13u
Mmnb2 x2 B VSS VSS sg13_lv_nmos W=0.98u L=0.13u
Mmpa Y A VDD VDD sg13_lv_pmos W=1.52u L=0.13u
Mmpb Y B VDD VDD sg13_lv_pmos W=1.52u L=0.13u
.ENDS
