* thr_tiehi: L_HI = 1 through MP1. Hand-written schematic at the spec's chosen sizes.
* Pin order L_HI VDD VSS, as in the spec and every view.
.SUBCKT thr_tiehi L_HI VDD VSS
*.PININFO L_HI:O VDD:B VSS:B
MN0 net1 net1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN1 net3 net2 VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MP0 net2 net1 VDD VDD sg13_lv_pmos w=0.66u l=0.13u ng=1 m=1
MP1 L_HI net3 VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
.ENDS
