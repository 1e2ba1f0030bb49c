VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO scal_inv_p
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN scal_inv_p 0 0 ;
  SIZE 10.08 BY 5.88 ;
  SYMMETRY X Y ;
  SITE merac_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.925 2.86 1.185 4.3 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.665 2.86 7.925 4.3 ;
    END
  END A_N
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0 2.74 10.08 3.14 ;
    END
  END PC
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 1.16 10.08 1.36 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 4.52 10.08 4.72 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.66 10.08 6.1 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.08 0.22 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.315 2.49 3.575 3.625 ;
      LAYER Metal2 ;
        RECT 3.3 3.38 5.11 3.58 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.275 2.49 5.535 4.035 ;
      LAYER Metal2 ;
        RECT 3.74 3.79 5.55 3.99 ;
    END
  END Y_N
  OBS
    LAYER Metal1 ;
      RECT 4.275 0.22 4.535 0.97 ;
      RECT 0.925 0.44 3.68 0.6 ;
      RECT 5.13 0.44 7.925 0.6 ;
      RECT 0.925 0.6 1.185 2.28 ;
      RECT 7.665 0.6 7.925 2.28 ;
      RECT 3.135 0.81 3.395 2.49 ;
      RECT 3.575 0.81 3.965 0.97 ;
      RECT 4.845 0.81 5.235 0.97 ;
      RECT 5.415 0.81 5.675 1.34 ;
      RECT 3.575 0.97 3.81 1.16 ;
      RECT 5 0.97 5.235 1.16 ;
      RECT 3.99 1.18 4.25 1.34 ;
      RECT 4.56 1.18 4.82 1.34 ;
      RECT 3.755 1.34 4.25 1.6 ;
      RECT 4.56 1.34 5.095 1.6 ;
      RECT 5.415 1.34 5.715 1.6 ;
      RECT 3.755 1.6 4.015 2.28 ;
      RECT 4.835 1.6 5.095 2.28 ;
      RECT 5.455 1.6 5.715 2.49 ;
      RECT 0.485 2.49 0.9 2.65 ;
      RECT 1.21 2.49 1.98 2.65 ;
      RECT 2.29 2.49 3.315 2.65 ;
      RECT 3.575 2.49 3.73 2.65 ;
      RECT 4.04 2.49 4.81 2.65 ;
      RECT 5.12 2.49 5.275 2.65 ;
      RECT 5.535 2.49 6.56 2.65 ;
      RECT 6.87 2.49 7.64 2.65 ;
      RECT 7.95 2.49 8.72 2.65 ;
      RECT 9.1 2.49 9.48 2.65 ;
      RECT 0.485 2.65 0.745 5.175 ;
      RECT 4.295 2.65 4.555 3.085 ;
      RECT 8.21 2.65 8.48 5.175 ;
      RECT 9.22 2.65 9.48 5.66 ;
      RECT 2.84 2.83 3.1 3.18 ;
      RECT 5.75 2.83 6.01 3.18 ;
      RECT 2.005 2.86 2.265 3.21 ;
      RECT 3.755 2.86 4.015 4.035 ;
      RECT 4.835 2.86 5.095 3.625 ;
      RECT 6.585 2.86 6.845 3.21 ;
      RECT 8.78 2.86 9.04 4.765 ;
    LAYER Metal2 ;
      RECT 0.47 4.93 8.495 5.13 ;
  END
END scal_inv_p

END LIBRARY
