VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ThrumSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.04 ;
END ThrumSite

MACRO thr_tielo
  CLASS CORE ;
  FOREIGN thr_tielo 0 0 ;
  ORIGIN 0 0 ;
  SIZE 3.36 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ThrumSite ;
  PIN L_LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2856 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.745 0.385 2.035 ;
    END
  END L_LO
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
      RECT 0.89 0.22 1.15 0.79 ;
      RECT 0.38 0.55 0.64 1.25 ;
      RECT 1.74 0.55 2 0.59 ;
      RECT 1.74 0.59 3.02 0.75 ;
      RECT 1.74 0.75 2 0.79 ;
      RECT 2.86 0.75 3.02 2.64 ;
      RECT 0.43 1.25 0.59 1.745 ;
      RECT 0.895 1.46 1.155 1.62 ;
      RECT 1.485 1.46 1.745 1.62 ;
      RECT 0.945 1.62 1.105 2.165 ;
      RECT 1.535 1.62 1.695 2.64 ;
      RECT 0.385 1.745 0.59 1.97 ;
      RECT 0.92 2.165 1.13 2.455 ;
      RECT 0 2.56 0.47 2.82 ;
      RECT 1.28 2.64 1.695 2.8 ;
      RECT 2.11 2.64 3.02 2.8 ;
      RECT 1.28 2.8 1.44 2.98 ;
      RECT 2.11 2.8 2.27 2.98 ;
      RECT 0 2.82 0.16 4.82 ;
      RECT 1.23 2.98 1.49 3.14 ;
      RECT 2.06 2.98 2.32 3.14 ;
      RECT 1.28 3.14 1.44 3.35 ;
      RECT 1.23 3.35 1.49 3.51 ;
      RECT 1.74 3.35 2 4.82 ;
      RECT 2.25 3.35 2.51 4.25 ;
    LAYER Metal2 ;
  END
END thr_tielo

END LIBRARY
