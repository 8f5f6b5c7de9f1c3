* thr_decap: a MOS decoupling capacitor, gate capacitance between the rails. Hand-written
* schematic at the spec's sizes (w is the total width over the ng fingers).
* Pin order VDD VSS, as in the spec and every view.
.SUBCKT thr_decap VDD VSS
*.PININFO VDD:B VSS:B
MN0 VSS VDD VSS VSS sg13_lv_nmos w=1.00u l=1.46u ng=2 m=1
MP0 VDD VSS VDD VDD sg13_lv_pmos w=2.48u l=1.46u ng=2 m=1
.ENDS
