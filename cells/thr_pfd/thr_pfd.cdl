* thr_pfd: tri-state phase-frequency detector. Hand-written schematic at the spec's chosen sizes.
* Pin order REF FB UP DN VDD VSS, as in the spec and every view.
* Each flip-flop is a true-single-phase-clock stage with D tied high: y precharges while
* its clock is low, qb falls on the clock's rising edge while y is high (the output
* inverter drives UP/DN high); its reset r (rstb = !(UP & DN), inverted by the flip-flop's
* own inverter) discharges y, so qb rises and the output falls, and y stays low until the
* clock falls again (one edge, one pulse). The reset path UP -> rstb -> r -> y -> qb -> UP
* sets the minimum pulse.
.SUBCKT thr_pfd REF FB UP DN VDD VSS
*.PININFO REF:I FB:I UP:O DN:O VDD:B VSS:B
* the UP flip-flop, clocked by REF, reset by ru
MPU_RI ru rstb VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MNU_RI ru rstb VSS VSS sg13_lv_nmos w=0.46u l=0.13u ng=1 m=1
MPU_RST ua ru VDD VDD sg13_lv_pmos w=0.48u l=0.13u ng=1 m=1
MPU_REF uy REF ua VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MPU_Y uqb uy VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MPU_OUT UP uqb VDD VDD sg13_lv_pmos w=0.92u l=0.13u ng=1 m=1
MNU_RST uy ru VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNU_REF uc REF VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNU_Y uqb uy uc VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNU_OUT UP uqb VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
* the DN flip-flop, clocked by FB, reset by rd
MPD_RI rd rstb VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MND_RI rd rstb VSS VSS sg13_lv_nmos w=0.46u l=0.13u ng=1 m=1
MPD_RST da rd VDD VDD sg13_lv_pmos w=0.48u l=0.13u ng=1 m=1
MPD_FB dy FB da VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MPD_Y dqb dy VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MPD_OUT DN dqb VDD VDD sg13_lv_pmos w=0.92u l=0.13u ng=1 m=1
MND_RST dy rd VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MND_FB dc FB VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MND_Y dqb dy dc VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MND_OUT DN dqb VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
* the reset NAND: rstb = !(UP & DN)
MPR_UP rstb UP VDD VDD sg13_lv_pmos w=0.98u l=0.13u ng=1 m=1
MPR_DN rstb DN VDD VDD sg13_lv_pmos w=0.98u l=0.13u ng=1 m=1
MNR_UP rn UP VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNR_DN rstb DN rn VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
.ENDS
