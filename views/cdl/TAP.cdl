* TAP, written by kadelo/netlist.py from cells/TAP/netlist.py
.SUBCKT TAP VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
