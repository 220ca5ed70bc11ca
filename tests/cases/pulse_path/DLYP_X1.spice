* DLYP_X1 in the shape that signoff extract writes, cut down to two devices and one capacitance
.subckt DLYP_X1 A B0 B1 Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.2p pd=1.5u as=0.2p ps=1.5u w=0.86u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos ad=0.3p pd=2u as=0.3p ps=2u w=1.29u l=0.13u pre_layout=0
Cw0 A Y 3e-16
.ends DLYP_X1
