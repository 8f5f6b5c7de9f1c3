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
      RECT 6.205 1.11 6.365 3.35 ;
      RECT 9.125 1.11 9.285 1.745 ;
      RECT 4.715 1.13 4.875 2.64 ;
      RECT 8.615 1.13 8.775 3.35 ;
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
      RECT 0.935 1.5 1.095 2.955 ;
      RECT 1.445 1.5 1.605 1.745 ;
      RECT 3.04 1.5 3.2 1.745 ;
      RECT 5.75 1.5 5.91 2.64 ;
      RECT 9.835 1.5 9.995 2.23 ;
      RECT 12.64 1.5 12.8 1.745 ;
      RECT 13.86 1.5 14.02 1.745 ;
      RECT 14.37 1.5 14.53 2.955 ;
      RECT 4.26 1.525 4.42 2.64 ;
      RECT 7.17 1.525 7.33 2.165 ;
      RECT 8.16 1.525 8.32 2.98 ;
      RECT 11.07 1.525 11.23 2.64 ;
      RECT 1.42 1.745 1.63 2.035 ;
      RECT 9.125 1.745 9.215 2.035 ;
      RECT 13.835 1.745 14.045 2.035 ;
      RECT 14.8 1.745 15.01 2.035 ;
      RECT 5.055 1.83 5.315 1.99 ;
      RECT 10.175 1.83 10.435 1.99 ;
      RECT 1.445 2.035 1.605 2.98 ;
      RECT 3.04 2.035 3.2 2.98 ;
      RECT 9.125 2.035 9.285 3.35 ;
      RECT 12.64 2.035 12.8 2.98 ;
      RECT 13.86 2.035 14.02 2.98 ;
      RECT 14.825 2.035 14.985 3.35 ;
      RECT 7.17 2.165 7.295 2.455 ;
      RECT 9.58 2.23 10.775 2.39 ;
      RECT 9.58 2.39 9.74 2.98 ;
      RECT 10.615 2.39 10.775 3.35 ;
      RECT 7.17 2.455 7.33 2.98 ;
      RECT 0.09 2.56 0.35 2.82 ;
      RECT 10.175 2.61 10.435 2.77 ;
      RECT 3.495 2.64 4.42 2.8 ;
      RECT 4.715 2.64 5.91 2.8 ;
      RECT 11.07 2.64 11.995 2.8 ;
      RECT 10.225 2.77 10.385 4.82 ;
      RECT 3.495 2.8 3.655 3.35 ;
      RECT 4.26 2.8 4.42 2.98 ;
      RECT 4.715 2.8 4.875 3.35 ;
      RECT 5.75 2.8 5.91 2.98 ;
      RECT 11.07 2.8 11.23 2.98 ;
      RECT 11.835 2.8 11.995 3.35 ;
      RECT 0.09 2.82 0.25 4.82 ;
      RECT 0.87 2.955 1.16 3.165 ;
      RECT 14.305 2.955 14.595 3.165 ;
      RECT 1.395 2.98 1.655 3.14 ;
      RECT 2.99 2.98 3.25 3.14 ;
      RECT 4.21 2.98 4.47 3.14 ;
      RECT 5.7 2.98 5.96 3.14 ;
      RECT 7.12 2.98 7.38 3.14 ;
      RECT 8.11 2.98 8.37 3.14 ;
      RECT 9.53 2.98 9.79 3.14 ;
      RECT 11.02 2.98 11.28 3.14 ;
      RECT 12.59 2.98 12.85 3.14 ;
      RECT 13.81 2.98 14.07 3.14 ;
      RECT 0.43 3.35 0.69 3.85 ;
      RECT 1.14 3.35 1.4 4.82 ;
      RECT 3.445 3.35 3.705 3.63 ;
      RECT 3.955 3.35 4.215 4.82 ;
      RECT 4.665 3.35 4.925 4.21 ;
      RECT 5.445 3.35 5.705 4.82 ;
      RECT 6.155 3.35 6.415 4.13 ;
      RECT 6.665 3.35 6.925 4.19 ;
      RECT 7.375 3.35 7.635 4.82 ;
      RECT 8.565 3.35 8.825 4.19 ;
      RECT 9.075 3.35 9.335 4.13 ;
      RECT 9.785 3.35 10.045 4.82 ;
      RECT 10.565 3.35 10.825 4.21 ;
      RECT 11.275 3.35 11.535 4.82 ;
      RECT 11.785 3.35 12.045 3.63 ;
      RECT 14.065 3.35 14.325 4.82 ;
      RECT 14.775 3.35 15.035 3.85 ;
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
      RECT 0.46 1.99 0.66 3.64 ;
      RECT 0.915 2.915 1.115 3.945 ;
      RECT 14.35 2.915 14.55 3.945 ;
      RECT 6.695 3.9 6.895 3.945 ;
      RECT 8.595 3.9 8.795 3.945 ;
      RECT 0.915 3.945 14.55 4.145 ;
      RECT 6.695 4.145 6.895 4.19 ;
      RECT 8.595 4.145 8.795 4.19 ;
  END
END thr_pfd

END LIBRARY
