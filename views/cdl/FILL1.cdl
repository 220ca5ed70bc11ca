* FILL1, written by kadelo/netlist.py from cells/FILL1/netlist.py
.SUBCKT FILL1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
