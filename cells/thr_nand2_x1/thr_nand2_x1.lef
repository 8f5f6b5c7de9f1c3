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
        RECT 1.535 1.745 1.825 2.035 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2444 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 1.745 0.865 2.035 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6772 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.495 1.745 2.785 2.035 ;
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
      RECT 0.43 0.22 0.69 1.17 ;
      RECT 1.45 0.55 1.71 0.77 ;
      RECT 1.45 0.77 2.35 0.93 ;
      RECT 1.45 0.93 1.71 1.15 ;
      RECT 2.19 0.93 2.35 1.745 ;
      RECT 0.685 1.38 0.945 1.54 ;
      RECT 1.455 1.38 1.715 1.54 ;
      RECT 0.735 1.54 0.895 1.745 ;
      RECT 1.505 1.54 1.665 1.745 ;
      RECT 0.865 1.745 0.895 1.97 ;
      RECT 1.505 1.745 1.535 2.035 ;
      RECT 2.19 1.745 2.495 2.035 ;
      RECT 0.54 1.81 0.575 2.035 ;
      RECT 0.54 2.035 0.7 2.98 ;
      RECT 1.505 2.035 1.665 2.23 ;
      RECT 2.19 2.035 2.35 2.575 ;
      RECT 1.18 2.23 1.665 2.39 ;
      RECT 1.18 2.39 1.34 2.98 ;
      RECT 0.09 2.56 0.35 2.82 ;
      RECT 2.165 2.575 2.375 2.865 ;
      RECT 0.09 2.82 0.25 4.82 ;
      RECT 0.49 2.98 0.75 3.14 ;
      RECT 1.13 2.98 1.39 3.14 ;
      RECT 0.43 3.35 0.69 4.82 ;
      RECT 0.94 3.35 1.2 4.33 ;
      RECT 1.45 3.35 1.71 4.82 ;
    LAYER Metal2 ;
      RECT 0.97 2.62 2.415 2.82 ;
      RECT 0.97 2.82 1.17 3.64 ;
  END
END thr_nand2_x1

END LIBRARY
