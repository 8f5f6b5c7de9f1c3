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
        RECT 2.975 2.165 3.265 2.455 ;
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
      RECT 0.94 0.22 1.2 0.71 ;
      RECT 0.43 0.55 0.69 0.71 ;
      RECT 1.45 0.55 1.71 0.8 ;
      RECT 0.48 0.71 0.64 1.42 ;
      RECT 1.45 0.8 2.79 0.96 ;
      RECT 1.45 0.96 1.71 1.21 ;
      RECT 2.63 0.96 2.79 1.81 ;
      RECT 0.48 1.42 1.01 1.58 ;
      RECT 1.26 1.42 1.52 1.58 ;
      RECT 0.48 1.58 0.96 1.97 ;
      RECT 1.31 1.58 1.47 2.635 ;
      RECT 2.01 1.81 2.79 1.97 ;
      RECT 0.8 1.97 0.96 3.04 ;
      RECT 2.01 1.97 2.17 3.04 ;
      RECT 2.7 2.23 2.975 2.455 ;
      RECT 2.7 2.455 2.86 3.84 ;
      RECT 0.09 2.62 0.35 2.88 ;
      RECT 1.285 2.635 1.495 2.925 ;
      RECT 0.09 2.88 0.25 4.82 ;
      RECT 0.75 3.04 1.01 3.2 ;
      RECT 1.96 3.04 2.22 3.2 ;
      RECT 0.43 3.41 0.69 4.82 ;
      RECT 0.94 3.41 1.2 3.93 ;
      RECT 1.45 3.41 1.71 4.82 ;
      RECT 1.96 3.41 2.22 3.84 ;
      RECT 1.96 3.84 2.86 4 ;
      RECT 1.96 4 2.22 4.43 ;
    LAYER Metal2 ;
      RECT 0.97 2.68 1.535 2.88 ;
      RECT 0.97 2.88 1.17 3.7 ;
  END
END thr_tiehi

END LIBRARY
