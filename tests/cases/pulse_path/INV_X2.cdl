* INV_X2, written by kadelo/netlist.py from studies/pulse_path/cells/INV_X2/netlist.py
.SUBCKT INV_X2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
Mmn1 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
Mmn2 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
Mmp1 Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
Mmp2 Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS
