* thr_pfd: tri-state phase-frequency detector. Hand-written schematic at the spec's chosen sizes.
* Pin order REF FB UP DN VDD VSS, as in the spec and every view.
* Each flip-flop is a true-single-phase-clock stage with D tied high: y precharges while
* its clock is low, qb falls on the clock's rising edge while y is high (the output
* inverter drives UP/DN high); rst (the NAND of UP and DN, inverted) discharges y, so qb
* rises and the output falls, and y stays low until the clock falls again (one edge, one
* pulse). The reset path UP -> rstb -> rst -> y -> qb -> UP sets the minimum pulse.
.SUBCKT thr_pfd REF FB UP DN VDD VSS
*.PININFO REF:I FB:I UP:O DN:O VDD:B VSS:B
* the UP flip-flop, clocked by REF
MPU_REF ua REF VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MPU_RST uy rst ua VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MPU_Y uqb uy VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MPU_OUT UP uqb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MNU_RST uy rst VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNU_REF uc REF VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNU_Y uqb uy uc VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNU_OUT UP uqb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* the DN flip-flop, clocked by FB
MPD_FB da FB VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MPD_RST dy rst da VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MPD_Y dqb dy VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MPD_OUT DN dqb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MND_RST dy rst VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MND_FB dc FB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MND_Y dqb dy dc VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MND_OUT DN dqb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* the reset: rstb = !(UP & DN), rst = !rstb
MPR_UP rstb UP VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MPR_DN rstb DN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MNR_UP rn UP VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNR_DN rstb DN rn VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPR_INV rst rstb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MNR_INV rst rstb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ENDS
