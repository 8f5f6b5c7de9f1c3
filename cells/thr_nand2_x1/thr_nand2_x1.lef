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
    ANTENNAGATEAREA 0.234 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 2.165 1.345 2.455 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2262 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 1.745 0.865 2.035 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6518 LAYER Metal1 ;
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
      RECT 0.43 0.22 0.69 1.11 ;
      RECT 1.45 0.55 1.71 0.75 ;
      RECT 1.45 0.75 2.31 0.91 ;
      RECT 1.45 0.91 1.71 1.11 ;
      RECT 2.15 0.91 2.31 1.745 ;
      RECT 0.685 1.32 0.945 1.48 ;
      RECT 1.195 1.32 1.455 1.48 ;
      RECT 0.735 1.48 0.895 1.745 ;
      RECT 1.245 1.48 1.405 2.165 ;
      RECT 0.865 1.745 0.895 1.97 ;
      RECT 2.305 1.745 2.31 2.035 ;
      RECT 0.54 1.81 0.575 2.035 ;
      RECT 0.54 2.035 0.7 3.04 ;
      RECT 2.15 2.035 2.31 2.635 ;
      RECT 1.345 2.165 1.405 2.39 ;
      RECT 1.18 2.455 1.34 3.04 ;
      RECT 0.09 2.62 0.35 2.88 ;
      RECT 2.125 2.635 2.335 2.925 ;
      RECT 0.09 2.88 0.25 4.82 ;
      RECT 0.49 3.04 0.75 3.2 ;
      RECT 1.13 3.04 1.39 3.2 ;
      RECT 0.43 3.41 0.69 4.82 ;
      RECT 0.94 3.41 1.2 4.31 ;
      RECT 1.45 3.41 1.71 4.82 ;
    LAYER Metal2 ;
      RECT 0.97 2.68 2.375 2.88 ;
      RECT 0.97 2.88 1.17 3.7 ;
  END
END thr_nand2_x1

END LIBRARY
