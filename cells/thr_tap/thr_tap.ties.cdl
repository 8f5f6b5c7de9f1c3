* thr_tap ties view: the cell's ties as the kit's tap devices, for the cell's own tie LVS
* (flow/signoff.py lvs_ties: the kit's LVS on a copy of its GDS that carries the kit's tap
* marks, flow/lvs_ties.py). Kept apart from thr_tap.cdl, the library's CDL that every block
* instantiates: the cell's own GDS and the blocks carry no marks (a `well` label in a row's
* one merged NWell would make every neighbour's NWell tie a device), so there the cell has
* no devices. Pin order VDD VSS, as in the spec. Terminals: the tie's net, then the well's
* (ntap1) or the substrate's (ptap1). A and P are the area and perimeter of the tie's Activ
* (template/thr_template.tcl, drawn by flow/gen/layout.tcl; tests/test_ties_lvs.py computes
* them from there):
* cell width w = 0.96 um (one ntap contact in its Activ, inside the NWell by NW.e on both
*   sides: 2 NW.e + Cnt.a + 2 Cnt.c = 0.78 um, rounded up to whole sites; thr_tap.tcl).
* ntap1: the ntap strip (gen::nwell_and_ntap), w by ntap_w = 0.96 x 0.30 um:
*   A = 0.288 um2, P = 2 (0.96 + 0.30) = 2.52 um.
* ptap1: the ptap ring (gen::ptap_ring), w by ptap_w / 2 + ptap_top_y + ptap_w = 0.96 x 2.21 um
*   less its inside, w - 2 ring_side_w by ptap_top_y - ptap_w / 2 = 0.57 x 1.61 um:
*   A = 2.1216 - 0.9177 = 1.2039 um2,
*   P = 2 (0.96 + 2.21) + 2 (0.57 + 1.61) = 10.7 um.
.SUBCKT thr_tap VDD VSS
*.PININFO VDD:B VSS:B
R0 VDD well ntap1 A=0.288p P=2.52u
R1 VSS sub ptap1 A=1.2039p P=10.7u
.ENDS
