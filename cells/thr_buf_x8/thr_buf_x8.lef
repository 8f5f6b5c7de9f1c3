VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ThrumSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.04 ;
END ThrumSite

MACRO thr_buf_x8
  CLASS CORE ;
  FOREIGN thr_buf_x8 0 0 ;
  ORIGIN 0 0 ;
  SIZE 7.68 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ThrumSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.6864 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 1.745 0.865 2.035 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.6752 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.455 1.745 3.745 2.035 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 7.68 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.68 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.72 0.22 0.98 1.11 ;
      RECT 1.74 0.22 2 1.11 ;
      RECT 2.76 0.22 3.02 1.13 ;
      RECT 3.78 0.22 4.04 1.13 ;
      RECT 4.8 0.22 5.06 1.13 ;
      RECT 5.82 0.22 6.08 1.13 ;
      RECT 6.84 0.22 7.1 1.13 ;
      RECT 1.23 0.55 1.49 1.11 ;
      RECT 2.25 0.55 2.51 1.11 ;
      RECT 3.27 0.55 3.53 1.13 ;
      RECT 4.29 0.55 4.55 1.13 ;
      RECT 5.31 0.55 5.57 1.13 ;
      RECT 6.33 0.55 6.59 1.13 ;
      RECT 3.32 1.13 3.48 1.745 ;
      RECT 4.34 1.13 4.5 1.81 ;
      RECT 5.36 1.13 5.52 1.81 ;
      RECT 6.38 1.13 6.54 1.81 ;
      RECT 0.72 1.34 0.98 1.5 ;
      RECT 2.755 1.34 3.015 1.5 ;
      RECT 0.77 1.5 0.93 1.745 ;
      RECT 2.805 1.5 2.965 2.165 ;
      RECT 0.865 1.745 0.93 2.035 ;
      RECT 3.32 1.745 3.455 2.035 ;
      RECT 3.745 1.81 6.54 1.97 ;
      RECT 4.34 1.97 4.5 3.35 ;
      RECT 5.36 1.97 5.52 3.35 ;
      RECT 6.38 1.97 6.54 3.35 ;
      RECT 0.77 2.035 0.93 2.64 ;
      RECT 3.32 2.035 3.48 3.35 ;
      RECT 2.78 2.165 2.99 2.455 ;
      RECT 2.805 2.455 2.965 2.98 ;
      RECT 0 2.56 0.47 2.82 ;
      RECT 6.84 2.61 7.1 2.77 ;
      RECT 0.77 2.64 2.46 2.8 ;
      RECT 6.89 2.77 7.05 3.35 ;
      RECT 2.3 2.8 2.46 2.98 ;
      RECT 0 2.82 0.16 4.82 ;
      RECT 2.25 2.98 2.51 3.14 ;
      RECT 2.755 2.98 3.015 3.14 ;
      RECT 0.72 3.35 0.98 4.82 ;
      RECT 1.23 3.35 1.49 4.27 ;
      RECT 1.74 3.35 2 4.82 ;
      RECT 2.25 3.35 2.51 4.27 ;
      RECT 2.76 3.35 3.02 4.82 ;
      RECT 3.27 3.35 3.53 4.25 ;
      RECT 3.78 3.35 4.04 4.82 ;
      RECT 4.29 3.35 4.55 4.25 ;
      RECT 4.8 3.35 5.06 4.82 ;
      RECT 5.31 3.35 5.57 4.25 ;
      RECT 5.82 3.35 6.08 4.82 ;
      RECT 6.33 3.35 6.59 4.25 ;
      RECT 6.84 3.35 7.1 4.82 ;
    LAYER Metal2 ;
      RECT 1.26 0.82 1.46 2.21 ;
      RECT 2.28 0.82 2.48 2.21 ;
      RECT 1.26 2.21 3.03 2.41 ;
      RECT 1.26 2.41 1.46 3.64 ;
      RECT 2.28 2.41 2.48 3.64 ;
  END
END thr_buf_x8

END LIBRARY
