* DLYP_X1 programmable delay stage

.subckt dlyp_x1 A Y B0 B1 VDD VSS

* input pair
XN_A Y A nf VSS sg13_lv_nmos w=0.98u l=0.13u ng=1 m=1
XP_A Y A hf VDD sg13_lv_pmos w=1.50u l=0.13u ng=1 m=1

* footer
XN_F nf A VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
XN_B0 nf B0 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XN_B1 nf B1 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=2

* header
XP_F hf A VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XP_B0 hf B0N VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP_B1 hf B1N VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=2

* select inverters
XN_I0 B0N B0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XP_I0 B0N B0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XN_I1 B1N B1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XP_I1 B1N B1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1

* wire load
CY Y 0 2f
CNF nf 0 2f
CHF hf 0 2f

.ends
