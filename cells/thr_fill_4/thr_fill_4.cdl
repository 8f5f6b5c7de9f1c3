* thr_fill_4: a filler; ties and density shapes only, no devices. Pin order VDD VSS, as
* in the spec and every view.
.SUBCKT thr_fill_4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
