* thr_fill_2: a filler; ties and density shapes only, no devices. Pin order VDD VSS, as
* in the spec and every view.
.SUBCKT thr_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
