* thr_buf_x8: Y = A. Hand-written schematic at the spec's chosen sizes (w is the total width over
* the ng fingers). Pin order A Y VDD VSS, as in the spec and every view.
.SUBCKT thr_buf_x8 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 mid A VSS VSS sg13_lv_nmos w=2.10u l=0.13u ng=3 m=1
MP0 mid A VDD VDD sg13_lv_pmos w=3.18u l=0.13u ng=3 m=1
MN1 Y mid VSS VSS sg13_lv_nmos w=5.76u l=0.13u ng=8 m=1
MP1 Y mid VDD VDD sg13_lv_pmos w=8.32u l=0.13u ng=8 m=1
.ENDS
