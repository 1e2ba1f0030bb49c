VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO out_dr2cmos
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN out_dr2cmos 0 0 ;
  SIZE 8.64 BY 5.88 ;
  SYMMETRY X Y ;
  SITE merac_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.415 1.58 5.675 3.02 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.895 1.58 1.155 3.02 ;
    END
  END A_N
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0 2.74 8.64 3.14 ;
    END
  END PC
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.755 0.55 7.965 5.33 ;
    END
  END Q
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 1.16 8.64 1.36 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 4.52 8.64 4.72 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.66 8.64 6.1 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.64 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.7 0.22 1.96 3.05 ;
      RECT 3.155 0.22 3.415 3.23 ;
      RECT 6.875 0.22 7.32 0.71 ;
      RECT 7.57 0.55 7.755 0.71 ;
      RECT 0.455 0.705 0.715 3.23 ;
      RECT 5.925 0.705 6.185 3.23 ;
      RECT 6.875 0.71 7.135 3.23 ;
      RECT 7.315 0.92 7.575 4.81 ;
      RECT 2.615 1.525 2.875 3.02 ;
      RECT 4.135 1.525 4.395 3.23 ;
      RECT 2.175 2.255 2.435 3.23 ;
      RECT 3.695 2.255 3.955 3.02 ;
      RECT 6.435 2.67 6.695 3.02 ;
      RECT 4.61 2.7 4.87 3.05 ;
      RECT 0.455 3.23 0.9 3.54 ;
      RECT 1.15 3.23 2.59 3.39 ;
      RECT 2.9 3.23 3.67 3.39 ;
      RECT 3.98 3.23 5.16 3.39 ;
      RECT 5.16 3.23 5.42 3.54 ;
      RECT 5.67 3.23 6.44 3.69 ;
      RECT 6.69 3.23 7.135 3.69 ;
      RECT 1.15 3.39 1.41 3.54 ;
      RECT 1.995 3.39 2.255 5.17 ;
      RECT 4.315 3.39 4.575 4.21 ;
      RECT 2.615 3.6 2.875 4.28 ;
      RECT 3.695 3.6 3.955 4.54 ;
      RECT 4.315 4.21 7.315 4.47 ;
      RECT 2.435 4.28 2.875 4.54 ;
      RECT 3.125 4.28 3.695 4.54 ;
      RECT 4.315 4.47 4.575 5.17 ;
      RECT 2.435 4.54 2.695 4.96 ;
      RECT 3.125 4.54 3.385 4.96 ;
      RECT 7.06 5.02 7.32 5.66 ;
      RECT 7.57 5.02 7.755 5.33 ;
      RECT 1.995 5.17 2.35 5.33 ;
      RECT 2.78 5.17 3.04 5.66 ;
      RECT 3.47 5.17 4.575 5.33 ;
    LAYER Metal2 ;
      RECT 0.44 0.75 6.2 0.95 ;
      RECT 2.6 1.57 4.41 1.77 ;
      RECT 2.16 2.3 3.97 2.5 ;
  END
END out_dr2cmos

END LIBRARY
