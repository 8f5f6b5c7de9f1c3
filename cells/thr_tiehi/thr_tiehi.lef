VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ThrumSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.04 ;
END ThrumSite

MACRO thr_tiehi
  CLASS CORE ;
  FOREIGN thr_tiehi 0 0 ;
  ORIGIN 0 0 ;
  SIZE 3.36 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ThrumSite ;
  PIN L_HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3944 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.495 2.165 2.785 2.455 ;
    END
  END L_HI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 3.36 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.89 0.22 1.15 0.71 ;
      RECT 0.38 0.55 0.64 0.71 ;
      RECT 1.4 0.55 1.66 0.8 ;
      RECT 0.43 0.71 0.59 1.42 ;
      RECT 1.4 0.8 2.54 0.96 ;
      RECT 1.4 0.96 1.66 1.21 ;
      RECT 2.38 0.96 2.54 1.81 ;
      RECT 0.38 1.42 0.64 1.58 ;
      RECT 1.21 1.42 1.47 1.58 ;
      RECT 0.43 1.58 0.59 1.81 ;
      RECT 1.235 1.58 1.445 2.035 ;
      RECT 0.43 1.81 0.91 1.97 ;
      RECT 1.77 1.81 2.54 1.97 ;
      RECT 0.75 1.97 0.91 2.98 ;
      RECT 1.77 1.97 1.93 2.98 ;
      RECT 2.45 2.23 2.495 2.455 ;
      RECT 2.45 2.455 2.61 3.78 ;
      RECT 0 2.56 0.47 2.82 ;
      RECT 0 2.82 0.16 4.82 ;
      RECT 0.7 2.98 0.96 3.14 ;
      RECT 1.72 2.98 1.98 3.14 ;
      RECT 0.38 3.35 0.64 4.82 ;
      RECT 0.89 3.35 1.15 3.87 ;
      RECT 1.4 3.35 1.66 4.82 ;
      RECT 1.91 3.35 2.17 3.78 ;
      RECT 1.91 3.78 2.61 3.94 ;
      RECT 1.91 3.94 2.17 4.37 ;
    LAYER Metal2 ;
  END
END thr_tiehi

END LIBRARY
