VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ThrumSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.04 ;
END ThrumSite

MACRO thr_buf_x2
  CLASS CORE ;
  FOREIGN thr_buf_x2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 3.36 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ThrumSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2028 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 1.745 1.345 2.035 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6688 LAYER Metal1 ;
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
        RECT 0 4.82 3.36 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.89 0.22 1.15 1.01 ;
      RECT 2.25 0.22 2.51 1.13 ;
      RECT 0.38 0.55 0.64 1.01 ;
      RECT 1.74 0.55 2 1.13 ;
      RECT 1.79 1.13 1.95 1.745 ;
      RECT 0.635 1.34 0.895 1.5 ;
      RECT 2.135 1.34 2.395 1.5 ;
      RECT 0.685 1.5 0.845 1.81 ;
      RECT 2.185 1.5 2.345 2.575 ;
      RECT 1.825 1.745 1.95 2.035 ;
      RECT 0.685 1.81 1.055 1.97 ;
      RECT 0.685 1.97 0.845 2.98 ;
      RECT 1.79 2.035 1.95 3.35 ;
      RECT 0 2.56 0.47 2.82 ;
      RECT 2.16 2.575 2.37 2.98 ;
      RECT 0 2.82 0.16 4.82 ;
      RECT 0.635 2.98 0.895 3.14 ;
      RECT 2.135 2.98 2.395 3.14 ;
      RECT 0.38 3.35 0.64 4.17 ;
      RECT 0.89 3.35 1.15 4.82 ;
      RECT 1.74 3.35 2 4.25 ;
      RECT 2.25 3.35 2.51 4.82 ;
    LAYER Metal2 ;
      RECT 0.41 0.72 0.61 2.62 ;
      RECT 0.41 2.62 2.41 2.82 ;
      RECT 0.41 2.82 0.61 3.64 ;
  END
END thr_buf_x2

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

MACRO thr_inv_x1
  CLASS CORE ;
  FOREIGN thr_inv_x1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ThrumSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2288 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 1.745 0.865 2.035 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5984 LAYER Metal1 ;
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
      RECT 0.38 0.22 0.64 1.11 ;
      RECT 0.89 0.55 1.15 0.75 ;
      RECT 0.89 0.75 1.58 0.91 ;
      RECT 0.89 0.91 1.15 1.11 ;
      RECT 1.42 0.91 1.58 1.745 ;
      RECT 0.635 1.32 0.895 1.48 ;
      RECT 0.685 1.48 0.845 1.745 ;
      RECT 1.42 1.745 1.535 2.035 ;
      RECT 0.685 2.035 0.845 2.98 ;
      RECT 1.42 2.035 1.58 3.73 ;
      RECT 0 2.56 0.47 2.82 ;
      RECT 0 2.82 0.16 4.82 ;
      RECT 0.635 2.98 0.895 3.14 ;
      RECT 0.38 3.35 0.64 4.82 ;
      RECT 0.89 3.35 1.15 3.73 ;
      RECT 0.89 3.73 1.58 3.89 ;
      RECT 0.89 3.89 1.15 4.27 ;
  END
END thr_inv_x1

MACRO thr_inv_x4
  CLASS CORE ;
  FOREIGN thr_inv_x4 0 0 ;
  ORIGIN 0 0 ;
  SIZE 3.36 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ThrumSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.91 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.495 1.745 2.785 2.035 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.33 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 2.165 1.345 2.455 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 3.36 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.38 0.22 0.64 1.1 ;
      RECT 1.4 0.22 1.66 1.1 ;
      RECT 2.42 0.22 2.68 1.1 ;
      RECT 0.89 0.55 1.15 1.1 ;
      RECT 1.91 0.55 2.17 1.1 ;
      RECT 0.94 1.1 1.1 2.165 ;
      RECT 1.96 1.1 2.12 2.23 ;
      RECT 2.42 1.31 2.68 1.47 ;
      RECT 2.47 1.47 2.63 1.745 ;
      RECT 2.47 1.745 2.495 2.035 ;
      RECT 2.47 2.035 2.63 2.98 ;
      RECT 0.94 2.165 1.055 2.455 ;
      RECT 1.345 2.23 2.12 2.39 ;
      RECT 1.96 2.39 2.12 3.35 ;
      RECT 0.94 2.455 1.1 3.35 ;
      RECT 0 2.56 0.47 2.82 ;
      RECT 0 2.82 0.16 4.82 ;
      RECT 2.42 2.98 2.68 3.14 ;
      RECT 0.38 3.35 0.64 4.82 ;
      RECT 0.89 3.35 1.15 4.27 ;
      RECT 1.4 3.35 1.66 4.82 ;
      RECT 1.91 3.35 2.17 4.27 ;
      RECT 2.42 3.35 2.68 4.82 ;
  END
END thr_inv_x4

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
      RECT 0.92 2.62 2.165 2.82 ;
      RECT 0.92 2.82 1.12 3.64 ;
  END
END thr_nand2_x1

MACRO thr_tap
  CLASS CORE WELLTAP ;
  FOREIGN thr_tap 0 0 ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ThrumSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 0.96 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0 2.56 0.47 2.82 ;
      RECT 0 2.82 0.16 4.82 ;
  END
END thr_tap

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

MACRO thr_tiehi
  CLASS CORE ;
  FOREIGN thr_tiehi 0 0 ;
  ORIGIN 0 0 ;
  SIZE 3.36 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ThrumSite ;
  PIN L_HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3944 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.495 2.165 2.785 2.455 ;
    END
  END L_HI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 3.36 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.89 0.22 1.15 0.71 ;
      RECT 0.38 0.55 0.64 0.71 ;
      RECT 1.4 0.55 1.66 0.8 ;
      RECT 0.43 0.71 0.59 1.42 ;
      RECT 1.4 0.8 2.54 0.96 ;
      RECT 1.4 0.96 1.66 1.21 ;
      RECT 2.38 0.96 2.54 1.81 ;
      RECT 0.38 1.42 0.64 1.58 ;
      RECT 1.21 1.42 1.47 1.58 ;
      RECT 0.43 1.58 0.59 1.81 ;
      RECT 1.235 1.58 1.445 2.035 ;
      RECT 0.43 1.81 0.91 1.97 ;
      RECT 1.77 1.81 2.54 1.97 ;
      RECT 0.75 1.97 0.91 2.98 ;
      RECT 1.77 1.97 1.93 2.98 ;
      RECT 2.45 2.23 2.495 2.455 ;
      RECT 2.45 2.455 2.61 3.78 ;
      RECT 0 2.56 0.47 2.82 ;
      RECT 0 2.82 0.16 4.82 ;
      RECT 0.7 2.98 0.96 3.14 ;
      RECT 1.72 2.98 1.98 3.14 ;
      RECT 0.38 3.35 0.64 4.82 ;
      RECT 0.89 3.35 1.15 3.87 ;
      RECT 1.4 3.35 1.66 4.82 ;
      RECT 1.91 3.35 2.17 3.78 ;
      RECT 1.91 3.78 2.61 3.94 ;
      RECT 1.91 3.94 2.17 4.37 ;
    LAYER Metal2 ;
      RECT 0.92 1.79 1.485 1.99 ;
      RECT 0.92 1.99 1.12 3.64 ;
  END
END thr_tiehi

MACRO thr_tielo
  CLASS CORE ;
  FOREIGN thr_tielo 0 0 ;
  ORIGIN 0 0 ;
  SIZE 3.36 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ThrumSite ;
  PIN L_LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2856 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.745 0.385 2.035 ;
    END
  END L_LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 3.36 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.89 0.22 1.15 0.79 ;
      RECT 0.38 0.55 0.64 1.25 ;
      RECT 1.74 0.55 2 0.59 ;
      RECT 1.74 0.59 3.02 0.75 ;
      RECT 1.74 0.75 2 0.79 ;
      RECT 2.86 0.75 3.02 2.64 ;
      RECT 0.43 1.25 0.59 1.745 ;
      RECT 0.895 1.46 1.155 1.62 ;
      RECT 1.485 1.46 1.745 1.62 ;
      RECT 0.945 1.62 1.105 2.165 ;
      RECT 1.535 1.62 1.695 2.64 ;
      RECT 0.385 1.745 0.59 1.97 ;
      RECT 0.92 2.165 1.13 2.455 ;
      RECT 0 2.56 0.47 2.82 ;
      RECT 1.28 2.64 1.695 2.8 ;
      RECT 2.11 2.64 3.02 2.8 ;
      RECT 1.28 2.8 1.44 2.98 ;
      RECT 2.11 2.8 2.27 2.98 ;
      RECT 0 2.82 0.16 4.82 ;
      RECT 1.23 2.98 1.49 3.14 ;
      RECT 2.06 2.98 2.32 3.14 ;
      RECT 1.28 3.14 1.44 3.35 ;
      RECT 1.23 3.35 1.49 3.51 ;
      RECT 1.74 3.35 2 4.82 ;
      RECT 2.25 3.35 2.51 4.25 ;
    LAYER Metal2 ;
      RECT 0.88 2.21 2.48 2.41 ;
      RECT 2.28 2.41 2.48 3.64 ;
  END
END thr_tielo

END LIBRARY
