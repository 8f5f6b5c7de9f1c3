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
      RECT 0.43 0.22 0.69 1.09 ;
      RECT 0.94 0.55 1.2 0.74 ;
      RECT 0.94 0.74 1.83 0.9 ;
      RECT 0.94 0.9 1.2 1.09 ;
      RECT 1.67 0.9 1.83 1.745 ;
      RECT 0.685 1.3 0.945 1.46 ;
      RECT 0.735 1.46 0.895 1.745 ;
      RECT 0.865 1.745 0.895 2.035 ;
      RECT 1.825 1.745 1.83 2.035 ;
      RECT 0.735 2.035 0.895 3.04 ;
      RECT 1.67 2.035 1.83 3.83 ;
      RECT 0.09 2.62 0.35 2.88 ;
      RECT 0.09 2.88 0.25 4.82 ;
      RECT 0.685 3.04 0.945 3.2 ;
      RECT 0.43 3.41 0.69 4.82 ;
      RECT 0.94 3.41 1.2 3.83 ;
      RECT 0.94 3.83 1.83 3.99 ;
      RECT 0.94 3.99 1.2 4.41 ;
  END
END thr_tdc_dly

END LIBRARY
