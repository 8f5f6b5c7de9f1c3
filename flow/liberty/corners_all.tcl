# Every corner of `make corners` (specification, section 5.3: all five MOS corners, tt, ff, ss,
# fs and sf, at -40, 27 and 125 C), in the format of flow/liberty/corners.tcl: one Liberty file
# per corner, every cell in it (build/corners/lib/), outside `make test`. The corner names
# carry the temperature, so that fifteen files stand apart.
dict set liberty name    thrumline
dict set liberty kit_lib sg13g2_stdcell_typ_1p20V_25C.lib
set corners {}
foreach mos {tt ff ss fs sf} {
    foreach temp {-40 27 125} {
        dict set corners ${mos}[string map {- m} $temp] [list mos mos_$mos vdd 1.2 temp $temp]
    }
}
dict set liberty corners $corners
unset corners
