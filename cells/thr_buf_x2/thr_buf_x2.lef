VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ThrumSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.04 ;
END ThrumSite

MACRO thr_buf_x2
  CLASS CORE ;
  FOREIGN thr_buf_x2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 3.36 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ThrumSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2028 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 1.745 1.345 2.035 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6688 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 1.745 1.825 2.035 ;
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
      RECT 0.89 0.22 1.15 1.01 ;
      RECT 2.25 0.22 2.51 1.13 ;
      RECT 0.38 0.55 0.64 1.01 ;
      RECT 1.74 0.55 2 1.13 ;
      RECT 1.79 1.13 1.95 1.745 ;
      RECT 0.635 1.34 0.895 1.5 ;
      RECT 2.135 1.34 2.395 1.5 ;
      RECT 0.685 1.5 0.845 1.81 ;
      RECT 2.185 1.5 2.345 2.575 ;
      RECT 1.825 1.745 1.95 2.035 ;
      RECT 0.685 1.81 1.055 1.97 ;
      RECT 0.685 1.97 0.845 2.98 ;
      RECT 1.79 2.035 1.95 3.35 ;
      RECT 0 2.56 0.47 2.82 ;
      RECT 2.16 2.575 2.37 2.98 ;
      RECT 0 2.82 0.16 4.82 ;
      RECT 0.635 2.98 0.895 3.14 ;
      RECT 2.135 2.98 2.395 3.14 ;
      RECT 0.38 3.35 0.64 4.17 ;
      RECT 0.89 3.35 1.15 4.82 ;
      RECT 1.74 3.35 2 4.25 ;
      RECT 2.25 3.35 2.51 4.82 ;
    LAYER Metal2 ;
  END
END thr_buf_x2

END LIBRARY
