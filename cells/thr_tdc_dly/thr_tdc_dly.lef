VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ThrumSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.04 ;
END ThrumSite

MACRO thr_tdc_dly
  CLASS CORE ;
  FOREIGN thr_tdc_dly 0 0 ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ThrumSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2366 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 1.745 0.865 2.035 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6188 LAYER Metal1 ;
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
        RECT 0 4.82 1.92 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.38 0.22 0.64 1.09 ;
      RECT 0.89 0.55 1.15 0.74 ;
      RECT 0.89 0.74 1.58 0.9 ;
      RECT 0.89 0.9 1.15 1.09 ;
      RECT 1.42 0.9 1.58 1.745 ;
      RECT 0.635 1.3 0.895 1.46 ;
      RECT 0.685 1.46 0.845 1.745 ;
      RECT 1.42 1.745 1.535 2.035 ;
      RECT 0.685 2.035 0.845 2.98 ;
      RECT 1.42 2.035 1.58 3.77 ;
      RECT 0 2.56 0.47 2.82 ;
      RECT 0 2.82 0.16 4.82 ;
      RECT 0.635 2.98 0.895 3.14 ;
      RECT 0.38 3.35 0.64 4.82 ;
      RECT 0.89 3.35 1.15 3.77 ;
      RECT 0.89 3.77 1.58 3.93 ;
      RECT 0.89 3.93 1.15 4.35 ;
  END
END thr_tdc_dly

END LIBRARY
