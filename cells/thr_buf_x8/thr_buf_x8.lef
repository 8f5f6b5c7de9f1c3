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
        RECT 1.535 1.745 1.825 2.035 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.6752 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.935 1.745 4.225 2.035 ;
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
      RECT 0.43 0.22 0.69 1.11 ;
      RECT 1.45 0.22 1.71 1.11 ;
      RECT 2.47 0.22 2.73 1.13 ;
      RECT 3.49 0.22 3.75 1.13 ;
      RECT 4.51 0.22 4.77 1.13 ;
      RECT 5.53 0.22 5.79 1.13 ;
      RECT 6.55 0.22 6.81 1.13 ;
      RECT 0.94 0.55 1.2 1.11 ;
      RECT 1.96 0.55 2.22 1.11 ;
      RECT 2.98 0.55 3.24 1.13 ;
      RECT 4 0.55 4.26 1.13 ;
      RECT 5.02 0.55 5.28 1.13 ;
      RECT 6.04 0.55 6.3 1.13 ;
      RECT 3.03 1.13 3.19 1.81 ;
      RECT 4.05 1.13 4.21 1.745 ;
      RECT 5.07 1.13 5.23 1.81 ;
      RECT 6.09 1.13 6.25 1.81 ;
      RECT 1.96 1.34 2.22 1.5 ;
      RECT 2.465 1.34 2.725 1.5 ;
      RECT 2.01 1.5 2.17 1.81 ;
      RECT 2.515 1.5 2.675 2.635 ;
      RECT 1.385 1.81 1.535 2.035 ;
      RECT 1.825 1.81 2.17 1.97 ;
      RECT 3.03 1.81 3.935 1.97 ;
      RECT 4.225 1.81 6.25 1.97 ;
      RECT 3.03 1.97 3.19 3.41 ;
      RECT 5.07 1.97 5.23 3.41 ;
      RECT 6.09 1.97 6.25 3.41 ;
      RECT 1.385 2.035 1.545 3.04 ;
      RECT 4.05 2.035 4.21 3.41 ;
      RECT 0.09 2.62 0.35 2.88 ;
      RECT 2.49 2.635 2.7 3.04 ;
      RECT 6.55 2.67 6.81 2.83 ;
      RECT 6.6 2.83 6.76 3.41 ;
      RECT 0.09 2.88 0.25 4.82 ;
      RECT 1.335 3.04 1.595 3.2 ;
      RECT 2.465 3.04 2.725 3.2 ;
      RECT 0.43 3.41 0.69 4.82 ;
      RECT 0.94 3.41 1.2 4.33 ;
      RECT 1.45 3.41 1.71 4.82 ;
      RECT 1.96 3.41 2.22 4.33 ;
      RECT 2.47 3.41 2.73 4.82 ;
      RECT 2.98 3.41 3.24 4.31 ;
      RECT 3.49 3.41 3.75 4.82 ;
      RECT 4 3.41 4.26 4.31 ;
      RECT 4.51 3.41 4.77 4.82 ;
      RECT 5.02 3.41 5.28 4.31 ;
      RECT 5.53 3.41 5.79 4.82 ;
      RECT 6.04 3.41 6.3 4.31 ;
      RECT 6.55 3.41 6.81 4.82 ;
    LAYER Metal2 ;
      RECT 0.97 0.82 1.17 2.68 ;
      RECT 1.99 0.82 2.19 2.68 ;
      RECT 0.97 2.68 2.74 2.88 ;
      RECT 0.97 2.88 1.17 3.7 ;
      RECT 1.99 2.88 2.19 3.7 ;
  END
END thr_buf_x8

END LIBRARY
