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
        RECT 1.055 1.745 1.345 2.035 ;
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
      RECT 0.99 1.1 1.15 1.745 ;
      RECT 2.01 1.1 2.17 2.7 ;
      RECT 2.47 1.31 2.73 1.47 ;
      RECT 2.52 1.47 2.68 1.745 ;
      RECT 0.99 1.745 1.055 2.035 ;
      RECT 0.99 2.035 1.15 2.7 ;
      RECT 2.52 2.035 2.68 3.04 ;
      RECT 0.09 2.62 0.35 2.88 ;
      RECT 0.99 2.7 2.17 2.86 ;
      RECT 0.99 2.86 1.15 3.41 ;
      RECT 2.01 2.86 2.17 3.41 ;
      RECT 0.09 2.88 0.25 4.82 ;
      RECT 2.47 3.04 2.73 3.2 ;
      RECT 0.43 3.41 0.69 4.82 ;
      RECT 0.94 3.41 1.2 4.33 ;
      RECT 1.45 3.41 1.71 4.82 ;
      RECT 1.96 3.41 2.22 4.33 ;
      RECT 2.47 3.41 2.73 4.82 ;
  END
END thr_inv_x4

END LIBRARY
