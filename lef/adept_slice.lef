VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mutex2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN mutex2 0 0 ;
  SIZE 7.2 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN R1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.795 2.325 2.415 2.615 ;
    END
  END R1
  PIN R2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.785 2.325 5.405 2.615 ;
    END
  END R2
  PIN G1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.125 2.325 0.745 2.615 ;
    END
  END G1
  PIN G2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.455 2.325 7.075 2.615 ;
    END
  END G2
  PIN VDDV
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 7.2 4 ;
    END
  END VDDV
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.2 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1 0.22 1.26 0.865 ;
      RECT 3.11 0.22 3.37 0.865 ;
      RECT 3.83 0.22 4.09 0.865 ;
      RECT 5.94 0.22 6.2 0.865 ;
      RECT 0.305 0.515 0.565 3.175 ;
      RECT 1.72 0.515 1.98 1.14 ;
      RECT 5.22 0.515 5.48 1.14 ;
      RECT 6.635 0.515 6.895 3.175 ;
      RECT 0.745 1.045 1.005 1.14 ;
      RECT 2.855 1.045 3.115 1.395 ;
      RECT 4.085 1.045 4.345 1.395 ;
      RECT 6.195 1.045 6.455 1.14 ;
      RECT 0.745 1.14 1.98 1.3 ;
      RECT 5.22 1.14 6.455 1.3 ;
      RECT 0.745 1.3 1.005 1.395 ;
      RECT 1.72 1.3 1.98 1.765 ;
      RECT 5.22 1.3 5.48 1.765 ;
      RECT 6.195 1.3 6.455 1.395 ;
      RECT 1.72 1.765 2.675 1.925 ;
      RECT 4.525 1.765 5.48 1.925 ;
      RECT 2.415 1.925 2.675 3.175 ;
      RECT 4.525 1.925 4.785 3.175 ;
      RECT 1.975 2.295 2.235 2.645 ;
      RECT 4.965 2.295 5.225 2.645 ;
      RECT 1 2.825 1.26 3.175 ;
      RECT 1.72 2.825 1.98 3.56 ;
      RECT 3.11 2.825 3.37 3.56 ;
      RECT 3.83 2.825 4.09 3.56 ;
      RECT 5.22 2.825 5.48 3.56 ;
      RECT 5.94 2.825 6.2 3.175 ;
    LAYER Metal2 ;
      RECT 1.705 0.59 6.17 0.79 ;
      RECT 4.115 0.79 4.315 1.365 ;
      RECT 5.97 0.79 6.17 3.145 ;
      RECT 2.885 1.075 3.085 2.9 ;
      RECT 0.985 2.9 4.8 3.1 ;
  END
END mutex2

MACRO c2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN c2 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.46 1.12 3.16 1.32 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.97 1.745 2.65 1.945 ;
    END
  END B
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.48 2.37 4.11 2.57 ;
    END
  END Z
  PIN VDDV
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
    END
  END VDDV
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.73 0.22 0.99 0.865 ;
      RECT 3.14 0.22 3.4 0.865 ;
      RECT 0.22 0.515 0.48 0.865 ;
      RECT 1.24 0.515 1.5 0.865 ;
      RECT 1.935 0.515 2.195 2.39 ;
      RECT 3.835 0.515 4.095 3.175 ;
      RECT 0.475 1.045 0.735 1.395 ;
      RECT 2.885 1.045 3.145 1.395 ;
      RECT 0.985 1.67 1.245 2.02 ;
      RECT 2.375 1.67 2.635 2.02 ;
      RECT 1.495 2.295 1.755 2.645 ;
      RECT 3.395 2.295 3.655 2.39 ;
      RECT 1.935 2.39 3.655 2.55 ;
      RECT 1.935 2.55 2.195 3.175 ;
      RECT 3.395 2.55 3.655 2.645 ;
      RECT 0.22 2.825 0.48 3.175 ;
      RECT 0.73 2.825 0.99 3.56 ;
      RECT 1.24 2.825 1.5 3.175 ;
      RECT 3.14 2.825 3.4 3.56 ;
    LAYER Metal2 ;
      RECT 0.205 0.545 1.515 0.835 ;
      RECT 0.205 2.855 1.515 3.145 ;
  END
END c2

MACRO c3
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN c3 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.94 1.11 4.15 1.31 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.45 1.545 3.64 1.745 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.43 1.98 3.13 2.18 ;
    END
  END C
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.96 2.42 5.1 2.62 ;
    END
  END Z
  PIN VDDV
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.28 4 ;
    END
  END VDDV
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.19 0.22 0.45 0.855 ;
      RECT 1.21 0.22 1.47 0.855 ;
      RECT 4.13 0.22 4.39 0.855 ;
      RECT 0.7 0.505 0.96 0.855 ;
      RECT 1.72 0.505 1.98 0.855 ;
      RECT 2.415 0.505 2.675 2.44 ;
      RECT 4.825 0.505 5.085 3.225 ;
      RECT 0.955 1.035 1.215 1.385 ;
      RECT 3.875 1.035 4.135 1.385 ;
      RECT 1.465 1.47 1.725 1.82 ;
      RECT 3.365 1.47 3.625 1.82 ;
      RECT 0.445 1.905 0.705 2.255 ;
      RECT 2.855 1.905 3.115 2.255 ;
      RECT 1.975 2.345 2.235 2.695 ;
      RECT 4.385 2.345 4.645 2.44 ;
      RECT 2.415 2.44 4.645 2.6 ;
      RECT 2.415 2.6 2.675 3.225 ;
      RECT 4.385 2.6 4.645 2.695 ;
      RECT 0.19 2.875 0.45 3.56 ;
      RECT 0.7 2.875 0.96 3.225 ;
      RECT 1.21 2.875 1.47 3.56 ;
      RECT 1.72 2.875 1.98 3.225 ;
      RECT 4.13 2.875 4.39 3.56 ;
    LAYER Metal2 ;
      RECT 0.685 0.535 1.995 0.825 ;
      RECT 0.685 2.905 1.995 3.195 ;
  END
END c3

MACRO c2r
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN c2r 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.43 1.4 3.13 1.6 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.94 1.885 2.62 2.085 ;
    END
  END B
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.35 1.4 4.07 1.6 ;
    END
  END RESET_B
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.45 2.37 5.1 2.57 ;
    END
  END Z
  PIN VDDV
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.28 4 ;
    END
  END VDDV
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.875 0.22 4.135 1.145 ;
      RECT 0.7 0.44 3.37 0.6 ;
      RECT 0.7 0.6 0.96 1.145 ;
      RECT 3.11 0.6 3.37 1.145 ;
      RECT 0.19 0.795 0.45 1.145 ;
      RECT 1.21 0.795 1.47 1.145 ;
      RECT 1.905 0.795 2.165 2.39 ;
      RECT 4.825 0.795 5.085 3.175 ;
      RECT 0.445 1.325 0.705 1.675 ;
      RECT 2.855 1.325 3.115 1.675 ;
      RECT 3.365 1.325 3.625 1.675 ;
      RECT 0.955 1.81 1.215 2.16 ;
      RECT 2.345 1.81 2.605 2.16 ;
      RECT 1.465 2.295 1.725 2.645 ;
      RECT 4.385 2.295 4.645 2.39 ;
      RECT 1.905 2.39 4.645 2.55 ;
      RECT 1.905 2.55 2.165 3.175 ;
      RECT 3.62 2.55 3.88 3.175 ;
      RECT 4.385 2.55 4.645 2.645 ;
      RECT 0.19 2.825 0.45 3.175 ;
      RECT 0.7 2.825 0.96 3.56 ;
      RECT 1.21 2.825 1.47 3.175 ;
      RECT 3.11 2.825 3.37 3.56 ;
      RECT 4.13 2.825 4.39 3.56 ;
    LAYER Metal2 ;
      RECT 0.175 0.825 1.485 1.115 ;
      RECT 0.175 2.855 1.485 3.145 ;
  END
END c2r

MACRO acel
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN acel 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.025 1.12 1.745 1.32 ;
    END
  END P
  PIN M
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.905 1.745 2.625 1.945 ;
    END
  END M
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.29 2.37 3.29 2.57 ;
    END
  END Z
  PIN VDDV
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
    END
  END VDDV
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1 0.22 1.26 0.865 ;
      RECT 3.27 0.22 3.53 0.865 ;
      RECT 0.305 0.515 0.565 3.175 ;
      RECT 1.695 0.515 1.955 2.39 ;
      RECT 1.255 1.045 1.515 1.395 ;
      RECT 2.135 1.67 2.395 2.02 ;
      RECT 0.745 2.295 1.005 2.39 ;
      RECT 3.015 2.295 3.275 2.645 ;
      RECT 0.745 2.39 2.835 2.55 ;
      RECT 0.745 2.55 1.005 2.645 ;
      RECT 2.575 2.55 2.835 3.175 ;
      RECT 1 2.825 1.26 3.56 ;
      RECT 1.695 2.825 1.955 3.175 ;
      RECT 3.27 2.825 3.53 3.175 ;
    LAYER Metal2 ;
      RECT 1.68 2.855 3.545 3.145 ;
  END
END acel

MACRO dly_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dly_1 0 0 ;
  SIZE 2.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.395 1.605 1.015 1.895 ;
    END
  END A
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.12 1.605 2.74 1.895 ;
    END
  END Z
  PIN VDDV
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.88 4 ;
    END
  END VDDV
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
      RECT 0.32 0.22 0.58 0.865 ;
      RECT 1.605 0.22 1.865 0.865 ;
      RECT 1.015 0.515 1.275 1.67 ;
      RECT 2.3 0.515 2.56 3.175 ;
      RECT 0.575 1.575 0.835 1.925 ;
      RECT 1.86 1.575 2.12 1.67 ;
      RECT 1.015 1.67 2.12 1.83 ;
      RECT 1.015 1.83 1.275 3.175 ;
      RECT 1.86 1.83 2.12 1.925 ;
      RECT 0.32 2.825 0.58 3.56 ;
      RECT 1.605 2.825 1.865 3.56 ;
  END
END dly_1

MACRO dly_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dly_2 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.365 1.605 0.985 1.895 ;
    END
  END A
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.11 1.605 3.73 1.895 ;
    END
  END Z
  PIN VDDV
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
    END
  END VDDV
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.29 0.22 0.55 0.865 ;
      RECT 2.595 0.22 2.855 0.865 ;
      RECT 1.495 0.515 1.755 1.67 ;
      RECT 3.29 0.515 3.55 3.175 ;
      RECT 0.545 1.575 0.805 1.925 ;
      RECT 2.34 1.575 2.6 1.67 ;
      RECT 1.495 1.67 2.6 1.83 ;
      RECT 1.495 1.83 1.755 3.175 ;
      RECT 2.34 1.83 2.6 1.925 ;
      RECT 0.8 2.825 1.06 3.56 ;
      RECT 2.085 2.825 2.345 3.56 ;
  END
END dly_2

MACRO dly_3
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dly_3 0 0 ;
  SIZE 5.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.305 1.605 0.925 1.895 ;
    END
  END A
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.035 1.605 5.655 1.895 ;
    END
  END Z
  PIN VDDV
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.76 4 ;
    END
  END VDDV
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.76 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.23 0.22 0.49 0.865 ;
      RECT 4.575 0.22 4.835 0.865 ;
      RECT 2.455 0.515 2.715 1.67 ;
      RECT 5.27 0.515 5.53 3.175 ;
      RECT 0.485 1.575 0.745 1.925 ;
      RECT 3.3 1.575 3.56 1.67 ;
      RECT 2.455 1.67 3.56 1.83 ;
      RECT 2.455 1.83 2.715 3.175 ;
      RECT 3.3 1.83 3.56 1.925 ;
      RECT 1.76 2.825 2.02 3.56 ;
      RECT 3.045 2.825 3.305 3.56 ;
  END
END dly_3

MACRO dly_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dly_4 0 0 ;
  SIZE 7.68 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.245 1.605 0.865 1.895 ;
    END
  END A
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.955 1.605 7.575 1.895 ;
    END
  END Z
  PIN VDDV
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 7.68 4 ;
    END
  END VDDV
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
      RECT 0.17 0.22 0.43 0.865 ;
      RECT 6.555 0.22 6.815 0.865 ;
      RECT 3.415 0.515 3.675 1.67 ;
      RECT 7.25 0.515 7.51 3.175 ;
      RECT 0.425 1.575 0.685 1.925 ;
      RECT 4.26 1.575 4.52 1.67 ;
      RECT 3.415 1.67 4.52 1.83 ;
      RECT 3.415 1.83 3.675 3.175 ;
      RECT 4.26 1.83 4.52 1.925 ;
      RECT 2.72 2.825 2.98 3.56 ;
      RECT 4.005 2.825 4.265 3.56 ;
  END
END dly_4

MACRO fill1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN fill1 0 0 ;
  SIZE 0.48 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDDV
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 0.48 4 ;
    END
  END VDDV
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.48 0.22 ;
    END
  END VSS
END fill1

MACRO fill2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN fill2 0 0 ;
  SIZE 0.96 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDDV
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 0.96 4 ;
    END
  END VDDV
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
    END
  END VSS
END fill2

MACRO fill4
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN fill4 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDDV
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.92 4 ;
    END
  END VDDV
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
    END
  END VSS
END fill4

MACRO hdr_lv_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hdr_lv_x1 0 0 ;
  SIZE 2.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.455 1.51 1.075 1.93 ;
    END
  END SLEEP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.26 0 0.7 3.78 ;
    END
  END VDD
  PIN VDDV
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.4 4 ;
    END
  END VDDV
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.635 0.44 2.055 0.635 ;
      RECT 0.635 0.635 0.895 0.815 ;
      RECT 1.795 0.635 2.055 1.165 ;
      RECT 0.125 0.815 0.895 1.165 ;
      RECT 1.215 0.815 1.475 3.56 ;
      RECT 0.635 1.545 0.895 1.575 ;
      RECT 0.62 1.575 0.91 1.865 ;
      RECT 0.635 1.865 0.895 1.895 ;
    LAYER Metal2 ;
      RECT 0.335 0.74 0.625 1.24 ;
  END
END hdr_lv_x1

MACRO hdr_lv_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hdr_lv_x2 0 0 ;
  SIZE 3.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.455 1.51 1.075 1.93 ;
    END
  END SLEEP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.26 0 0.7 3.78 ;
    END
  END VDD
  PIN VDDV
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.36 4 ;
    END
  END VDDV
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
      RECT 0.635 0.44 3.215 0.635 ;
      RECT 0.635 0.635 0.895 0.815 ;
      RECT 1.795 0.635 2.055 1.165 ;
      RECT 2.955 0.635 3.215 1.165 ;
      RECT 0.125 0.815 0.895 1.165 ;
      RECT 1.215 0.815 1.475 3.56 ;
      RECT 2.375 0.815 2.635 3.56 ;
      RECT 0.635 1.545 0.895 1.575 ;
      RECT 0.62 1.575 0.91 1.865 ;
      RECT 0.635 1.865 0.895 1.895 ;
    LAYER Metal2 ;
      RECT 0.335 0.74 0.625 1.24 ;
  END
END hdr_lv_x2

MACRO hdr_lv_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hdr_lv_x4 0 0 ;
  SIZE 5.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.455 1.51 1.075 1.93 ;
    END
  END SLEEP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.26 0 0.7 3.78 ;
    END
  END VDD
  PIN VDDV
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.76 4 ;
    END
  END VDDV
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.76 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.635 0.44 5.535 0.635 ;
      RECT 0.635 0.635 0.895 0.815 ;
      RECT 1.795 0.635 2.055 1.165 ;
      RECT 2.955 0.635 3.215 1.165 ;
      RECT 4.115 0.635 4.375 1.165 ;
      RECT 5.275 0.635 5.535 1.165 ;
      RECT 0.125 0.815 0.895 1.165 ;
      RECT 1.215 0.815 1.475 3.56 ;
      RECT 2.375 0.815 2.635 3.56 ;
      RECT 3.535 0.815 3.795 3.56 ;
      RECT 4.695 0.815 4.955 3.56 ;
      RECT 0.635 1.545 0.895 1.575 ;
      RECT 0.62 1.575 0.91 1.865 ;
      RECT 0.635 1.865 0.895 1.895 ;
    LAYER Metal2 ;
      RECT 0.335 0.74 0.625 1.24 ;
  END
END hdr_lv_x4

MACRO hdr_hv_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hdr_hv_x1 0 0 ;
  SIZE 3.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.73 0.47 1.35 0.89 ;
    END
  END SLEEP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.26 0 0.7 3.78 ;
    END
  END VDD
  PIN VDDV
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.36 4 ;
    END
  END VDDV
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
      RECT 0.91 0.505 1.17 0.535 ;
      RECT 0.895 0.535 1.185 0.825 ;
      RECT 0.91 0.825 1.17 0.855 ;
      RECT 0.4 1.035 0.66 2.04 ;
      RECT 0.91 1.035 1.17 2.04 ;
      RECT 1.69 1.035 1.95 3.56 ;
      RECT 2.47 1.035 2.73 2.04 ;
      RECT 0.385 2.04 0.675 2.33 ;
      RECT 0.895 2.04 1.185 2.33 ;
      RECT 2.455 2.04 2.745 2.33 ;
      RECT 0.4 2.33 0.66 3.335 ;
      RECT 0.91 2.33 1.17 3.335 ;
      RECT 2.47 2.33 2.73 3.335 ;
    LAYER Metal2 ;
      RECT 0.335 2.04 2.745 2.33 ;
  END
END hdr_hv_x1

MACRO hdr_hv_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hdr_hv_x2 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.73 0.47 1.35 0.89 ;
    END
  END SLEEP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.26 0 0.7 3.78 ;
    END
  END VDD
  PIN VDDV
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
    END
  END VDDV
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
      RECT 0.91 0.505 1.17 0.535 ;
      RECT 0.895 0.535 1.185 0.825 ;
      RECT 0.91 0.825 1.17 0.855 ;
      RECT 0.4 1.035 0.66 2.04 ;
      RECT 0.91 1.035 1.17 2.04 ;
      RECT 1.69 1.035 1.95 3.56 ;
      RECT 2.47 1.035 2.73 2.04 ;
      RECT 3.25 1.035 3.51 3.56 ;
      RECT 4.03 1.035 4.29 2.04 ;
      RECT 0.385 2.04 0.675 2.33 ;
      RECT 0.895 2.04 1.185 2.33 ;
      RECT 2.455 2.04 2.745 2.33 ;
      RECT 4.015 2.04 4.305 2.33 ;
      RECT 0.4 2.33 0.66 3.335 ;
      RECT 0.91 2.33 1.17 3.335 ;
      RECT 2.47 2.33 2.73 3.335 ;
      RECT 4.03 2.33 4.29 3.335 ;
    LAYER Metal2 ;
      RECT 0.335 2.04 4.305 2.33 ;
  END
END hdr_hv_x2

MACRO hdr_hv_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hdr_hv_x4 0 0 ;
  SIZE 8.16 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.73 0.47 1.35 0.89 ;
    END
  END SLEEP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.26 0 0.7 3.78 ;
    END
  END VDD
  PIN VDDV
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 8.16 4 ;
    END
  END VDDV
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.16 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.91 0.505 1.17 0.535 ;
      RECT 0.895 0.535 1.185 0.825 ;
      RECT 0.91 0.825 1.17 0.855 ;
      RECT 0.4 1.035 0.66 2.04 ;
      RECT 0.91 1.035 1.17 2.04 ;
      RECT 1.69 1.035 1.95 3.56 ;
      RECT 2.47 1.035 2.73 2.04 ;
      RECT 3.25 1.035 3.51 3.56 ;
      RECT 4.03 1.035 4.29 2.04 ;
      RECT 4.81 1.035 5.07 3.56 ;
      RECT 5.59 1.035 5.85 2.04 ;
      RECT 6.37 1.035 6.63 3.56 ;
      RECT 7.15 1.035 7.41 2.04 ;
      RECT 0.385 2.04 0.675 2.33 ;
      RECT 0.895 2.04 1.185 2.33 ;
      RECT 2.455 2.04 2.745 2.33 ;
      RECT 4.015 2.04 4.305 2.33 ;
      RECT 5.575 2.04 5.865 2.33 ;
      RECT 7.135 2.04 7.425 2.33 ;
      RECT 0.4 2.33 0.66 3.335 ;
      RECT 0.91 2.33 1.17 3.335 ;
      RECT 2.47 2.33 2.73 3.335 ;
      RECT 4.03 2.33 4.29 3.335 ;
      RECT 5.59 2.33 5.85 3.335 ;
      RECT 7.15 2.33 7.41 3.335 ;
    LAYER Metal2 ;
      RECT 0.335 2.04 7.425 2.33 ;
  END
END hdr_hv_x4

MACRO iso_l
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN iso_l 0 0 ;
  SIZE 2.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDDV
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.4 4 ;
    END
  END VDDV
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
    END
  END VSS
END iso_l

MACRO iso_r
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN iso_r 0 0 ;
  SIZE 2.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDDV
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.4 4 ;
    END
  END VDDV
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
    END
  END VSS
END iso_r

MACRO ohc
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ohc 0 0 ;
  SIZE 6.72 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.625 2.435 1.245 2.725 ;
    END
  END A
  PIN SLEEP_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.065 2.965 1.685 3.255 ;
    END
  END SLEEP_B
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.23 1.42 6.305 1.62 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.26 0 0.7 3.78 ;
    END
  END VDD
  PIN VDDV
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.72 4 ;
    END
  END VDDV
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.72 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 4.895 0.22 5.155 2.405 ;
      RECT 0.125 0.675 0.625 1.025 ;
      RECT 0.805 0.675 1.065 2.755 ;
      RECT 1.685 0.675 1.945 1.97 ;
      RECT 3.25 0.675 3.51 1.025 ;
      RECT 3.76 0.675 4.02 1.025 ;
      RECT 4.455 0.675 4.715 1.44 ;
      RECT 5.335 0.705 5.595 1.165 ;
      RECT 6.03 0.815 6.29 2.755 ;
      RECT 1.245 1.345 1.505 1.695 ;
      RECT 2.56 1.345 2.82 1.44 ;
      RECT 2.56 1.44 4.715 1.6 ;
      RECT 2.56 1.6 2.82 1.695 ;
      RECT 4.455 1.6 4.715 2.755 ;
      RECT 4.015 1.875 4.275 1.97 ;
      RECT 5.59 1.875 5.85 2.225 ;
      RECT 1.685 1.97 4.275 2.13 ;
      RECT 1.685 2.13 1.945 2.755 ;
      RECT 4.015 2.13 4.275 2.225 ;
      RECT 3.76 2.405 4.02 2.755 ;
      RECT 4.895 2.405 5.595 2.755 ;
      RECT 1.245 2.935 1.505 3.285 ;
    LAYER Metal2 ;
      RECT 0.335 0.6 0.625 0.705 ;
      RECT 0.335 0.705 5.61 0.995 ;
      RECT 0.335 0.995 0.625 1.1 ;
      RECT 4.44 1.95 5.865 2.15 ;
      RECT 3.745 2.48 5.17 2.68 ;
  END
END ohc

MACRO lctl
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lctl 0 0 ;
  SIZE 9.6 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Rin
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.87 1.4 4.57 1.6 ;
    END
  END Rin
  PIN Aout
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.315 1.605 0.935 1.895 ;
    END
  END Aout
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.79 1.4 5.51 1.6 ;
    END
  END RESET_B
  PIN Rout
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.89 2.37 7.445 2.57 ;
    END
  END Rout
  PIN Ain
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.875 1.035 9.495 1.325 ;
    END
  END Ain
  PIN LE
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.475 1.035 8.095 1.325 ;
    END
  END LE
  PIN VDDV
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 9.6 4 ;
    END
  END VDDV
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.6 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.24 0.22 0.5 0.865 ;
      RECT 5.315 0.22 5.575 1.145 ;
      RECT 6.96 0.22 7.22 0.865 ;
      RECT 8.4 0.22 8.66 0.865 ;
      RECT 2.14 0.44 4.81 0.6 ;
      RECT 0.935 0.515 1.195 3.175 ;
      RECT 7.655 0.515 7.915 1.67 ;
      RECT 9.095 0.515 9.355 3.175 ;
      RECT 2.14 0.6 2.4 1.145 ;
      RECT 4.55 0.6 4.81 1.145 ;
      RECT 1.63 0.795 1.89 1.145 ;
      RECT 2.65 0.795 2.91 1.145 ;
      RECT 3.345 0.795 3.605 2.39 ;
      RECT 6.265 0.795 6.525 3.175 ;
      RECT 1.885 1.325 2.145 1.675 ;
      RECT 4.295 1.325 4.555 1.675 ;
      RECT 4.805 1.325 5.065 1.675 ;
      RECT 0.495 1.575 0.755 1.925 ;
      RECT 7.215 1.575 7.475 1.925 ;
      RECT 8.655 1.575 8.915 1.67 ;
      RECT 7.655 1.67 8.915 1.83 ;
      RECT 2.395 1.81 2.655 2.16 ;
      RECT 3.785 1.81 4.045 2.16 ;
      RECT 7.655 1.83 7.915 3.175 ;
      RECT 8.655 1.83 8.915 1.925 ;
      RECT 2.905 2.295 3.165 2.645 ;
      RECT 5.825 2.295 6.085 2.39 ;
      RECT 3.345 2.39 6.085 2.55 ;
      RECT 3.345 2.55 3.605 3.175 ;
      RECT 5.06 2.55 5.32 3.175 ;
      RECT 5.825 2.55 6.085 2.645 ;
      RECT 0.24 2.825 0.5 3.56 ;
      RECT 1.63 2.825 1.89 3.175 ;
      RECT 2.14 2.825 2.4 3.56 ;
      RECT 2.65 2.825 2.91 3.175 ;
      RECT 4.55 2.825 4.81 3.56 ;
      RECT 5.57 2.825 5.83 3.56 ;
      RECT 6.96 2.825 7.22 3.56 ;
      RECT 8.4 2.825 8.66 3.56 ;
    LAYER Metal2 ;
      RECT 1.615 0.825 2.925 1.115 ;
      RECT 7.245 1.605 7.445 2.37 ;
      RECT 2.38 1.885 4.06 2.085 ;
      RECT 2.38 2.085 2.68 2.125 ;
      RECT 0.92 2.125 2.68 2.325 ;
      RECT 1.615 2.855 2.925 3.145 ;
  END
END lctl

MACRO c2ret
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN c2ret 0 0 ;
  SIZE 15.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.98 1.12 14.68 1.32 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.49 1.745 14.17 1.945 ;
    END
  END B
  PIN SLEEP_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.465 2.965 4.085 3.255 ;
    END
  END SLEEP_B
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.63 1.42 10.42 1.62 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.26 0 0.7 3.78 ;
    END
  END VDD
  PIN VDDV
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 15.84 4 ;
    END
  END VDDV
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
      RECT 7.295 0.22 7.555 2.405 ;
      RECT 12.25 0.22 12.51 0.865 ;
      RECT 14.66 0.22 14.92 0.865 ;
      RECT 11.74 0.515 12 0.865 ;
      RECT 12.76 0.515 13.02 0.865 ;
      RECT 13.455 0.515 13.715 2.39 ;
      RECT 15.355 0.515 15.615 3.175 ;
      RECT 2.525 0.675 3.025 1.025 ;
      RECT 3.205 0.675 3.465 2.755 ;
      RECT 4.085 0.675 4.345 1.97 ;
      RECT 5.65 0.675 5.91 1.025 ;
      RECT 6.16 0.675 6.42 1.025 ;
      RECT 6.855 0.675 7.115 1.44 ;
      RECT 0.335 0.69 0.625 1.005 ;
      RECT 7.735 0.705 7.995 1.165 ;
      RECT 8.43 0.815 8.69 2.755 ;
      RECT 11.995 1.045 12.255 1.395 ;
      RECT 14.405 1.045 14.665 1.395 ;
      RECT 3.645 1.345 3.905 1.695 ;
      RECT 4.96 1.345 5.22 1.44 ;
      RECT 4.96 1.44 7.115 1.6 ;
      RECT 4.96 1.6 5.22 1.695 ;
      RECT 6.855 1.6 7.115 2.755 ;
      RECT 12.505 1.67 12.765 2.02 ;
      RECT 13.895 1.67 14.155 2.02 ;
      RECT 6.415 1.875 6.675 1.97 ;
      RECT 7.99 1.875 8.25 2.225 ;
      RECT 4.085 1.97 6.675 2.13 ;
      RECT 4.085 2.13 4.345 2.755 ;
      RECT 6.415 2.13 6.675 2.225 ;
      RECT 13.015 2.295 13.275 2.645 ;
      RECT 14.915 2.295 15.175 2.39 ;
      RECT 13.455 2.39 15.175 2.55 ;
      RECT 6.16 2.405 6.42 2.755 ;
      RECT 7.295 2.405 7.995 2.755 ;
      RECT 13.455 2.55 13.715 3.175 ;
      RECT 14.915 2.55 15.175 2.645 ;
      RECT 11.74 2.825 12 3.175 ;
      RECT 12.25 2.825 12.51 3.56 ;
      RECT 12.76 2.825 13.02 3.175 ;
      RECT 14.66 2.825 14.92 3.56 ;
      RECT 3.645 2.935 3.905 3.285 ;
    LAYER Metal2 ;
      RECT 11.725 0.545 13.035 0.835 ;
      RECT 0.335 0.6 0.625 0.705 ;
      RECT 0.335 0.705 8.01 0.995 ;
      RECT 0.335 0.995 0.625 1.1 ;
      RECT 10.22 1.62 10.42 2.37 ;
      RECT 6.84 1.95 8.265 2.15 ;
      RECT 10.22 2.37 13.29 2.57 ;
      RECT 15.34 2.37 15.735 2.57 ;
      RECT 3.025 2.435 3.645 2.725 ;
      RECT 6.145 2.48 7.57 2.68 ;
      RECT 15.385 2.57 15.585 3.475 ;
      RECT 3.025 2.725 3.225 3.475 ;
      RECT 11.725 2.855 13.035 3.145 ;
      RECT 3.025 3.475 15.585 3.675 ;
  END
END c2ret

MACRO rlat
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rlat 0 0 ;
  SIZE 16.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.15 2.37 12.87 2.57 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.17 2.37 15.175 2.57 ;
    END
  END GATE
  PIN SLEEP_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.465 2.965 4.085 3.255 ;
    END
  END SLEEP_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.63 1.42 10.42 1.62 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.26 0 0.7 3.78 ;
    END
  END VDD
  PIN VDDV
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 16.32 4 ;
    END
  END VDDV
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 16.32 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 7.295 0.22 7.555 2.405 ;
      RECT 12.93 0.22 13.19 0.865 ;
      RECT 15.155 0.22 15.415 0.865 ;
      RECT 11.725 0.515 11.985 3.175 ;
      RECT 13.95 0.515 14.21 0.865 ;
      RECT 14.46 0.515 14.72 1.14 ;
      RECT 15.85 0.515 16.11 3.175 ;
      RECT 2.525 0.675 3.025 1.025 ;
      RECT 3.205 0.675 3.465 2.755 ;
      RECT 4.085 0.675 4.345 1.97 ;
      RECT 5.65 0.675 5.91 1.025 ;
      RECT 6.16 0.675 6.42 1.025 ;
      RECT 6.855 0.675 7.115 1.44 ;
      RECT 0.335 0.69 0.625 1.005 ;
      RECT 7.735 0.705 7.995 1.165 ;
      RECT 8.43 0.815 8.69 2.755 ;
      RECT 13.185 1.045 13.445 1.14 ;
      RECT 15.41 1.045 15.67 1.395 ;
      RECT 12.725 1.14 14.72 1.3 ;
      RECT 12.725 1.3 12.885 2.295 ;
      RECT 13.185 1.3 13.445 1.395 ;
      RECT 14.46 1.3 14.72 3.175 ;
      RECT 3.645 1.345 3.905 1.695 ;
      RECT 4.96 1.345 5.22 1.44 ;
      RECT 4.96 1.44 7.115 1.6 ;
      RECT 4.96 1.6 5.22 1.695 ;
      RECT 6.855 1.6 7.115 2.755 ;
      RECT 13.695 1.67 13.955 2.02 ;
      RECT 6.415 1.875 6.675 1.97 ;
      RECT 7.99 1.875 8.25 2.225 ;
      RECT 4.085 1.97 6.675 2.13 ;
      RECT 4.085 2.13 4.345 2.755 ;
      RECT 6.415 2.13 6.675 2.225 ;
      RECT 12.165 2.295 12.425 2.645 ;
      RECT 12.675 2.295 12.935 2.645 ;
      RECT 13.185 2.295 13.445 2.645 ;
      RECT 14.9 2.295 15.16 2.645 ;
      RECT 6.16 2.405 6.42 2.755 ;
      RECT 7.295 2.405 7.995 2.755 ;
      RECT 12.93 2.825 13.19 3.56 ;
      RECT 13.95 2.825 14.21 3.175 ;
      RECT 15.155 2.825 15.415 3.56 ;
      RECT 3.645 2.935 3.905 3.285 ;
    LAYER Metal2 ;
      RECT 11.71 0.545 15.685 0.835 ;
      RECT 0.335 0.6 0.625 0.705 ;
      RECT 0.335 0.705 8.01 0.995 ;
      RECT 15.395 0.835 15.685 1.365 ;
      RECT 0.335 0.995 0.625 1.1 ;
      RECT 10.22 1.62 10.42 1.745 ;
      RECT 10.22 1.745 13.97 1.945 ;
      RECT 6.84 1.95 8.265 2.15 ;
      RECT 15.835 2.37 16.125 2.57 ;
      RECT 3.025 2.435 3.645 2.725 ;
      RECT 6.145 2.48 7.57 2.68 ;
      RECT 15.88 2.57 16.08 3.475 ;
      RECT 3.025 2.725 3.225 3.475 ;
      RECT 11.71 2.855 14.225 3.145 ;
      RECT 3.025 3.475 16.08 3.675 ;
  END
END rlat

MACRO tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN tap 0 0 ;
  SIZE 0.96 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDDV
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 0.96 4 ;
    END
  END VDDV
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
      RECT 0.35 0.22 0.61 1.32 ;
      RECT 0.35 2.115 0.61 3.56 ;
  END
END tap

MACRO tiehi
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tiehi 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.665 2.35 1.285 2.77 ;
    END
  END HI
  PIN VDDV
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.44 4 ;
    END
  END VDDV
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.335 0.22 0.595 0.805 ;
      RECT 0.845 0.455 1.105 1.27 ;
      RECT 0.59 1.27 1.105 1.62 ;
      RECT 0.335 2.09 0.595 3.56 ;
      RECT 0.845 2.09 1.105 2.415 ;
      RECT 0.83 2.415 1.12 2.705 ;
      RECT 0.845 2.705 1.105 3.03 ;
  END
END tiehi

MACRO tielo
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tielo 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.665 0.64 1.285 1.06 ;
    END
  END LO
  PIN VDDV
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.44 4 ;
    END
  END VDDV
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.335 0.22 0.595 1.15 ;
      RECT 0.845 0.55 1.105 0.705 ;
      RECT 0.83 0.705 1.12 0.995 ;
      RECT 0.845 0.995 1.105 1.15 ;
      RECT 0.59 1.415 1.105 1.765 ;
      RECT 0.845 1.765 1.105 2.385 ;
      RECT 0.335 2.035 0.595 3.56 ;
  END
END tielo

END LIBRARY
