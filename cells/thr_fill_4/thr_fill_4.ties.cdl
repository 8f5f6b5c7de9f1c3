* thr_fill_4 ties view: the cell's ties as the kit's tap devices, for the cell's own tie LVS
* (flow/signoff.py lvs_ties: the kit's LVS on a copy of its GDS that carries the kit's tap
* marks, flow/lvs_ties.py). Kept apart from thr_fill_4.cdl, the library's CDL that every block
* instantiates: the cell's own GDS and the blocks carry no marks (a `well` label in a row's
* one merged NWell would make every neighbour's NWell tie a device), so there the cell has
* no devices. Pin order VDD VSS, as in the spec. Terminals: the tie's net, then the well's
* (ntap1) or the substrate's (ptap1). A and P are the area and perimeter of the tie's Activ
* (template/thr_template.tcl, drawn by flow/gen/layout.tcl; tests/test_ties_lvs.py computes
* them from there):
* cell width w = 1.92 um (4 sites).
* ntap1: the ntap strip (gen::nwell_and_ntap), w by ntap_w = 1.92 x 0.30 um:
*   A = 0.576 um2, P = 2 (1.92 + 0.30) = 4.44 um.
* ptap1: the ptap ring (gen::ptap_ring), w by ptap_w / 2 + ptap_top_y + ptap_w = 1.92 x 2.21 um
*   less its inside, w - 2 ring_side_w by ptap_top_y - ptap_w / 2 = 1.53 x 1.61 um:
*   A = 4.2432 - 2.4633 = 1.7799 um2,
*   P = 2 (1.92 + 2.21) + 2 (1.53 + 1.61) = 14.54 um.
.SUBCKT thr_fill_4 VDD VSS
*.PININFO VDD:B VSS:B
R0 VDD well ntap1 A=0.576p P=4.44u
R1 VSS sub ptap1 A=1.7799p P=14.54u
.ENDS
