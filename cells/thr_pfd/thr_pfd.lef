VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ThrumSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.04 ;
END ThrumSite

MACRO thr_pfd
  CLASS CORE ;
  FOREIGN thr_pfd 0 0 ;
  ORIGIN 0 0 ;
  SIZE 15.84 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ThrumSite ;
  PIN REF
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.1378 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.975 1.745 3.265 2.035 ;
    END
  END REF
  PIN FB
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.1378 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 12.575 1.745 12.865 2.035 ;
    END
  END FB
  PIN UP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8748 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.295 2.165 7.585 2.455 ;
    END
  END UP
  PIN DN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8748 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 9.215 1.745 9.505 2.035 ;
    END
  END DN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 15.84 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 15.84 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.14 0.22 1.4 0.87 ;
      RECT 2.36 0.22 2.62 1.05 ;
      RECT 5.105 0.22 5.265 1.83 ;
      RECT 5.445 0.22 5.705 1.11 ;
      RECT 6.865 0.22 7.125 1.13 ;
      RECT 9.785 0.22 10.045 1.11 ;
      RECT 10.225 0.22 10.385 1.83 ;
      RECT 12.845 0.22 13.105 1.05 ;
      RECT 14.065 0.22 14.325 0.87 ;
      RECT 0.43 0.52 0.69 0.87 ;
      RECT 1.85 0.55 2.11 1.05 ;
      RECT 4.665 0.55 4.925 1.13 ;
      RECT 6.155 0.55 6.415 1.11 ;
      RECT 8.565 0.55 8.825 1.13 ;
      RECT 9.075 0.55 9.335 1.11 ;
      RECT 10.565 0.55 10.825 1.13 ;
      RECT 13.355 0.55 13.615 1.05 ;
      RECT 14.775 0.55 15.035 0.87 ;
      RECT 14.825 0.87 14.985 1.745 ;
      RECT 6.205 1.11 6.365 3.41 ;
      RECT 9.125 1.11 9.285 1.745 ;
      RECT 4.715 1.13 4.875 2.7 ;
      RECT 8.615 1.13 8.775 3.41 ;
      RECT 10.615 1.13 10.775 2.23 ;
      RECT 4.195 1.315 4.485 1.525 ;
      RECT 7.105 1.315 7.395 1.525 ;
      RECT 8.095 1.315 8.385 1.525 ;
      RECT 11.005 1.315 11.295 1.525 ;
      RECT 0.885 1.34 1.145 1.5 ;
      RECT 1.395 1.34 1.655 1.5 ;
      RECT 2.99 1.34 3.25 1.5 ;
      RECT 5.7 1.34 5.96 1.5 ;
      RECT 9.785 1.34 10.045 1.5 ;
      RECT 12.59 1.34 12.85 1.5 ;
      RECT 13.81 1.34 14.07 1.5 ;
      RECT 14.32 1.34 14.58 1.5 ;
      RECT 0.935 1.5 1.095 3.015 ;
      RECT 1.445 1.5 1.605 1.745 ;
      RECT 3.04 1.5 3.2 1.745 ;
      RECT 5.75 1.5 5.91 2.7 ;
      RECT 9.835 1.5 9.995 2.23 ;
      RECT 12.64 1.5 12.8 1.745 ;
      RECT 13.86 1.5 14.02 1.745 ;
      RECT 14.37 1.5 14.53 3.015 ;
      RECT 4.26 1.525 4.42 2.7 ;
      RECT 7.17 1.525 7.33 2.165 ;
      RECT 8.16 1.525 8.32 3.04 ;
      RECT 11.07 1.525 11.23 2.7 ;
      RECT 1.42 1.745 1.63 2.035 ;
      RECT 9.125 1.745 9.215 2.035 ;
      RECT 13.835 1.745 14.045 2.035 ;
      RECT 14.8 1.745 15.01 2.035 ;
      RECT 5.055 1.83 5.315 1.99 ;
      RECT 10.175 1.83 10.435 1.99 ;
      RECT 1.445 2.035 1.605 3.04 ;
      RECT 3.04 2.035 3.2 3.04 ;
      RECT 9.125 2.035 9.285 3.41 ;
      RECT 12.64 2.035 12.8 3.04 ;
      RECT 13.86 2.035 14.02 3.04 ;
      RECT 14.825 2.035 14.985 3.41 ;
      RECT 7.17 2.165 7.295 2.455 ;
      RECT 9.58 2.23 10.775 2.39 ;
      RECT 9.58 2.39 9.74 3.04 ;
      RECT 10.615 2.39 10.775 3.41 ;
      RECT 7.17 2.455 7.33 3.04 ;
      RECT 0.09 2.62 0.35 2.88 ;
      RECT 10.175 2.67 10.435 2.83 ;
      RECT 3.495 2.7 4.42 2.86 ;
      RECT 4.715 2.7 5.91 2.86 ;
      RECT 11.07 2.7 11.995 2.86 ;
      RECT 10.225 2.83 10.385 4.82 ;
      RECT 3.495 2.86 3.655 3.41 ;
      RECT 4.26 2.86 4.42 3.04 ;
      RECT 4.715 2.86 4.875 3.41 ;
      RECT 5.75 2.86 5.91 3.04 ;
      RECT 11.07 2.86 11.23 3.04 ;
      RECT 11.835 2.86 11.995 3.41 ;
      RECT 0.09 2.88 0.25 4.82 ;
      RECT 0.87 3.015 1.16 3.225 ;
      RECT 14.305 3.015 14.595 3.225 ;
      RECT 1.395 3.04 1.655 3.2 ;
      RECT 2.99 3.04 3.25 3.2 ;
      RECT 4.21 3.04 4.47 3.2 ;
      RECT 5.7 3.04 5.96 3.2 ;
      RECT 7.12 3.04 7.38 3.2 ;
      RECT 8.11 3.04 8.37 3.2 ;
      RECT 9.53 3.04 9.79 3.2 ;
      RECT 11.02 3.04 11.28 3.2 ;
      RECT 12.59 3.04 12.85 3.2 ;
      RECT 13.81 3.04 14.07 3.2 ;
      RECT 0.43 3.41 0.69 3.91 ;
      RECT 1.14 3.41 1.4 4.82 ;
      RECT 3.445 3.41 3.705 3.69 ;
      RECT 3.955 3.41 4.215 4.82 ;
      RECT 4.665 3.41 4.925 4.27 ;
      RECT 5.445 3.41 5.705 4.82 ;
      RECT 6.155 3.41 6.415 4.19 ;
      RECT 6.665 3.41 6.925 4.25 ;
      RECT 7.375 3.41 7.635 4.82 ;
      RECT 8.565 3.41 8.825 4.25 ;
      RECT 9.075 3.41 9.335 4.19 ;
      RECT 9.785 3.41 10.045 4.82 ;
      RECT 10.565 3.41 10.825 4.27 ;
      RECT 11.275 3.41 11.535 4.82 ;
      RECT 11.785 3.41 12.045 3.69 ;
      RECT 14.065 3.41 14.325 4.82 ;
      RECT 14.775 3.41 15.035 3.91 ;
    LAYER Metal2 ;
      RECT 1.88 0.55 2.08 0.595 ;
      RECT 6.185 0.55 6.385 0.595 ;
      RECT 9.105 0.55 9.305 0.595 ;
      RECT 13.385 0.55 13.585 0.595 ;
      RECT 0.46 0.58 0.66 1.79 ;
      RECT 1.88 0.595 4.44 0.795 ;
      RECT 6.185 0.595 7.35 0.795 ;
      RECT 8.14 0.595 9.305 0.795 ;
      RECT 11.05 0.595 13.585 0.795 ;
      RECT 1.88 0.795 2.08 0.84 ;
      RECT 4.24 0.795 4.44 1.565 ;
      RECT 6.185 0.795 6.385 0.84 ;
      RECT 7.15 0.795 7.35 1.565 ;
      RECT 8.14 0.795 8.34 1.565 ;
      RECT 9.105 0.795 9.305 0.84 ;
      RECT 11.05 0.795 11.25 1.565 ;
      RECT 13.385 0.795 13.585 0.84 ;
      RECT 0.46 1.79 1.67 1.99 ;
      RECT 13.795 1.79 15.05 1.99 ;
      RECT 0.46 1.99 0.66 3.7 ;
      RECT 0.915 2.975 1.115 4.005 ;
      RECT 14.35 2.975 14.55 4.005 ;
      RECT 6.695 3.96 6.895 4.005 ;
      RECT 8.595 3.96 8.795 4.005 ;
      RECT 0.915 4.005 14.55 4.205 ;
      RECT 6.695 4.205 6.895 4.25 ;
      RECT 8.595 4.205 8.795 4.25 ;
  END
END thr_pfd

END LIBRARY
