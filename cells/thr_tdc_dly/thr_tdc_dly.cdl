* thr_tdc_dly: Y = !A, the TDC delay stage. Hand-written schematic at the spec's chosen sizes.
* Pin order A Y VDD VSS, as in the spec and every view.
.SUBCKT thr_tdc_dly A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.14u l=0.13u ng=1 m=1
.ENDS
