VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ThrumSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.04 ;
END ThrumSite

MACRO thr_decap
  CLASS CORE SPACER ;
  FOREIGN thr_decap 0 0 ;
  ORIGIN 0 0 ;
  SIZE 4.8 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ThrumSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 4.8 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.43 0.22 0.69 0.91 ;
      RECT 2.27 0.22 2.53 0.91 ;
      RECT 4.11 0.22 4.37 1.83 ;
      RECT 1.35 1.12 1.61 2.62 ;
      RECT 3.19 1.83 4.37 1.99 ;
      RECT 3.19 1.99 3.45 3.2 ;
      RECT 0.09 2.62 1.61 2.88 ;
      RECT 0.09 2.88 0.25 4.82 ;
      RECT 0.43 3.41 0.69 4.82 ;
      RECT 2.27 3.41 2.53 4.82 ;
      RECT 4.11 3.41 4.37 4.82 ;
  END
END thr_decap

END LIBRARY
