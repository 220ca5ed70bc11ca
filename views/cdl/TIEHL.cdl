* TIEHL, written by kadelo/netlist.py from cells/TIEHL/netlist.py
.SUBCKT TIEHL H L VDD VSS
*.PININFO H:O L:O VDD:B VSS:B
Mmn L H VSS VSS sg13_lv_nmos W=0.74u L=0.13u
Mmnd L L VSS VSS sg13_lv_nmos W=0.5u L=0.13u
Mmp H L VDD VDD sg13_lv_pmos W=1.12u L=0.13u
Mmpd H H VDD VDD sg13_lv_pmos W=0.5u L=0.13u
.ENDS
