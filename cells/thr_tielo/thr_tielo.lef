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
  SIZE 2.88 BY 5.04 ;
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
        RECT 0 4.82 2.88 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.94 0.22 1.2 0.79 ;
      RECT 0.43 0.55 0.69 0.82 ;
      RECT 1.45 0.55 1.71 0.59 ;
      RECT 1.45 0.59 2.79 0.75 ;
      RECT 1.45 0.75 1.71 0.79 ;
      RECT 2.63 0.75 2.79 2.7 ;
      RECT 0.09 0.82 0.69 0.98 ;
      RECT 0.09 0.98 0.25 1.745 ;
      RECT 0.43 0.98 0.69 1.25 ;
      RECT 0.685 1.46 0.945 1.62 ;
      RECT 1.26 1.46 1.52 1.62 ;
      RECT 0.735 1.62 0.895 2.165 ;
      RECT 1.31 1.62 1.47 2.7 ;
      RECT 0.09 1.745 0.095 1.97 ;
      RECT 0.71 2.165 0.92 2.455 ;
      RECT 0.09 2.62 0.35 2.88 ;
      RECT 0.99 2.7 1.47 2.86 ;
      RECT 1.82 2.7 2.79 2.86 ;
      RECT 0.99 2.86 1.15 3.04 ;
      RECT 1.82 2.86 1.98 3.04 ;
      RECT 0.09 2.88 0.25 4.82 ;
      RECT 0.94 3.04 1.2 3.2 ;
      RECT 1.77 3.04 2.03 3.2 ;
      RECT 0.99 3.2 1.15 3.41 ;
      RECT 0.94 3.41 1.2 3.57 ;
      RECT 1.45 3.41 1.71 4.82 ;
      RECT 1.96 3.41 2.22 4.31 ;
    LAYER Metal2 ;
      RECT 0.67 2.21 2.19 2.41 ;
      RECT 1.99 2.41 2.19 3.7 ;
  END
END thr_tielo

END LIBRARY
