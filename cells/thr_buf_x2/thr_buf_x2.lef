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
      RECT 0.94 0.22 1.2 1.01 ;
      RECT 2.3 0.22 2.56 1.13 ;
      RECT 0.43 0.55 0.69 1.01 ;
      RECT 1.79 0.55 2.05 1.13 ;
      RECT 1.84 1.13 2 1.745 ;
      RECT 0.685 1.34 0.945 1.5 ;
      RECT 2.185 1.34 2.445 1.5 ;
      RECT 0.735 1.5 0.895 1.745 ;
      RECT 2.235 1.5 2.395 2.635 ;
      RECT 0.735 1.745 1.055 2.035 ;
      RECT 1.825 1.745 2 2.035 ;
      RECT 0.735 2.035 0.895 3.04 ;
      RECT 1.84 2.035 2 3.41 ;
      RECT 0.09 2.62 0.35 2.88 ;
      RECT 2.21 2.635 2.42 3.04 ;
      RECT 0.09 2.88 0.25 4.82 ;
      RECT 0.685 3.04 0.945 3.2 ;
      RECT 2.185 3.04 2.445 3.2 ;
      RECT 0.43 3.41 0.69 4.23 ;
      RECT 0.94 3.41 1.2 4.82 ;
      RECT 1.79 3.41 2.05 4.31 ;
      RECT 2.3 3.41 2.56 4.82 ;
    LAYER Metal2 ;
      RECT 0.46 0.72 0.66 2.68 ;
      RECT 0.46 2.68 2.46 2.88 ;
      RECT 0.46 2.88 0.66 3.7 ;
  END
END thr_buf_x2

END LIBRARY
