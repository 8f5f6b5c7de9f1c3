VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ThrumSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.04 ;
END ThrumSite

MACRO thr_nand2_x1
  CLASS CORE ;
  FOREIGN thr_nand2_x1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 2.88 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ThrumSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 1.745 1.345 2.035 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2444 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.745 0.385 2.035 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6772 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.015 1.745 2.305 2.035 ;
    END
  END Y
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
      RECT 0.38 0.22 0.64 1.17 ;
      RECT 1.4 0.55 1.66 0.77 ;
      RECT 1.4 0.77 2.1 0.93 ;
      RECT 1.4 0.93 1.66 1.15 ;
      RECT 1.94 0.93 2.1 1.745 ;
      RECT 0.635 1.38 0.895 1.54 ;
      RECT 1.145 1.38 1.405 1.54 ;
      RECT 0.685 1.54 0.845 1.81 ;
      RECT 1.195 1.54 1.355 1.745 ;
      RECT 1.345 1.745 1.355 2.035 ;
      RECT 1.94 1.745 2.015 2.035 ;
      RECT 0.385 1.81 0.845 1.97 ;
      RECT 0.685 1.97 0.845 2.64 ;
      RECT 1.195 2.035 1.355 2.23 ;
      RECT 1.94 2.035 2.1 2.575 ;
      RECT 1.195 2.23 1.55 2.39 ;
      RECT 1.39 2.39 1.55 2.98 ;
      RECT 0 2.56 0.47 2.82 ;
      RECT 1.915 2.575 2.125 2.865 ;
      RECT 0.685 2.64 0.91 2.8 ;
      RECT 0.75 2.8 0.91 2.98 ;
      RECT 0 2.82 0.16 4.82 ;
      RECT 0.7 2.98 0.96 3.14 ;
      RECT 1.34 2.98 1.6 3.14 ;
      RECT 0.38 3.35 0.64 4.82 ;
      RECT 0.89 3.35 1.15 4.33 ;
      RECT 1.4 3.35 1.66 4.82 ;
    LAYER Metal2 ;
  END
END thr_nand2_x1

END LIBRARY
