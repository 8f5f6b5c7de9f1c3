* thr_tielo: L_LO = 0 through MN1. Hand-written schematic at the spec's chosen sizes.
* Pin order L_LO VDD VSS, as in the spec and every view.
.SUBCKT thr_tielo L_LO VDD VSS
*.PININFO L_LO:O VDD:B VSS:B
MN0 net3 net2 VSS VSS sg13_lv_nmos w=0.38u l=0.13u ng=1 m=1
MN1 L_LO net1 VSS VSS sg13_lv_nmos w=0.84u l=0.13u ng=1 m=1
MP0 net2 net2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MP1 net1 net3 VDD VDD sg13_lv_pmos w=1.04u l=0.13u ng=1 m=1
.ENDS
