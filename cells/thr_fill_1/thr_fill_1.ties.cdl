* thr_fill_1 ties view: the cell's ties as the kit's tap devices, for the cell's own tie LVS
* (flow/signoff.py lvs_ties: the kit's LVS on a copy of its GDS that carries the kit's tap
* marks, flow/lvs_ties.py). Kept apart from thr_fill_1.cdl, the library's CDL that every block
* instantiates: the cell's own GDS and the blocks carry no marks (a `well` label in a row's
* one merged NWell would make every neighbour's NWell tie a device), so there the cell has
* no devices. Pin order VDD VSS, as in the spec. Terminals: the tie's net, then the well's
* (ntap1) or the substrate's (ptap1). A and P are the area and perimeter of the tie's Activ
* (template/thr_template.tcl, drawn by flow/gen/layout.tcl; tests/test_ties_lvs.py computes
* them from there):
* cell width w = 0.48 um (1 site).
* ntap1: the ntap strip (gen::nwell_and_ntap), w by ntap_w = 0.48 x 0.30 um:
*   A = 0.144 um2, P = 2 (0.48 + 0.30) = 1.56 um.
* ptap1: the ptap ring (gen::ptap_ring), solid at this width (gen::ring_solid: the inside
*   would be 0.09 um < Act.b): w by ptap_w / 2 + ptap_top_y + ptap_w = 0.48 x 2.21 um:
*   A = 1.0608 um2, P = 2 (0.48 + 2.21) = 5.38 um.
.SUBCKT thr_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
R0 VDD well ntap1 A=0.144p P=1.56u
R1 VSS sub ptap1 A=1.0608p P=5.38u
.ENDS
