* thr_nand2_x1: Y = !(A & B). Hand-written schematic at the spec's chosen sizes.
* Pin order A B Y VDD VSS, as in the spec and every view.
.SUBCKT thr_nand2_x1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A n1 VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
MN1 n1 B VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP1 Y B VDD VDD sg13_lv_pmos w=1.04u l=0.13u ng=1 m=1
.ENDS
