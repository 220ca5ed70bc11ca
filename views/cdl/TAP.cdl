* TAP, written by kadelo/netlist.py (make cdl) from cells/TAP/netlist.py
.SUBCKT TAP VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
