VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ThrumSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.04 ;
END ThrumSite

MACRO thr_inv_x4
  CLASS CORE ;
  FOREIGN thr_inv_x4 0 0 ;
  ORIGIN 0 0 ;
  SIZE 3.36 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ThrumSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.91 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.495 1.745 2.785 2.035 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.33 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 2.165 1.345 2.455 ;
    END
  END Y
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
      RECT 0.43 0.22 0.69 1.1 ;
      RECT 1.45 0.22 1.71 1.1 ;
      RECT 2.47 0.22 2.73 1.1 ;
      RECT 0.94 0.55 1.2 1.1 ;
      RECT 1.96 0.55 2.22 1.1 ;
      RECT 0.99 1.1 1.15 2.165 ;
      RECT 2.01 1.1 2.17 2.23 ;
      RECT 2.47 1.31 2.73 1.47 ;
      RECT 2.52 1.47 2.68 1.745 ;
      RECT 2.52 2.035 2.68 2.98 ;
      RECT 0.99 2.165 1.055 2.455 ;
      RECT 1.345 2.23 2.17 2.39 ;
      RECT 2.01 2.39 2.17 3.35 ;
      RECT 0.99 2.455 1.15 3.35 ;
      RECT 0.09 2.56 0.35 2.82 ;
      RECT 0.09 2.82 0.25 4.82 ;
      RECT 2.47 2.98 2.73 3.14 ;
      RECT 0.43 3.35 0.69 4.82 ;
      RECT 0.94 3.35 1.2 4.27 ;
      RECT 1.45 3.35 1.71 4.82 ;
      RECT 1.96 3.35 2.22 4.27 ;
      RECT 2.47 3.35 2.73 4.82 ;
  END
END thr_inv_x4

END LIBRARY
