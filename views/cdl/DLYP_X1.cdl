* DLYP_X1, written by kadelo/netlist.py from cells/DLYP_X1/netlist.py
.SUBCKT DLYP_X1 A B0 B1 Y VDD VSS
*.PININFO A:I B0:I B1:I Y:O VDD:B VSS:B
Mmna Y A VSS VSS sg13_lv_nmos W=0.86u L=0.13u
Mmpa Y A VDD VDD sg13_lv_pmos W=1.29u L=0.13u
Mmnx Y A nf VSS sg13_lv_nmos W=0.8u L=0.13u
Mmpx Y A hf VDD sg13_lv_pmos W=1.2u L=0.13u
Mmn0 nf B0 VSS VSS sg13_lv_nmos W=0.3u L=0.13u
Mmp0 hf B0N VDD VDD sg13_lv_pmos W=0.45u L=0.13u
Mmn1a nf B1 VSS VSS sg13_lv_nmos W=0.3u L=0.13u
Mmp1a hf B1N VDD VDD sg13_lv_pmos W=0.45u L=0.13u
Mmn1b nf B1 VSS VSS sg13_lv_nmos W=0.3u L=0.13u
Mmp1b hf B1N VDD VDD sg13_lv_pmos W=0.45u L=0.13u
Mmns0 B0N B0 VSS VSS sg13_lv_nmos W=0.3u L=0.13u
Mmps0 B0N B0 VDD VDD sg13_lv_pmos W=0.45u L=0.13u
Mmns1 B1N B1 VSS VSS sg13_lv_nmos W=0.3u L=0.13u
Mmps1 B1N B1 VDD VDD sg13_lv_pmos W=0.45u L=0.13u
.ENDS
