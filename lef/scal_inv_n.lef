VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO scal_inv_n
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN scal_inv_n 0 0 ;
  SIZE 10.08 BY 5.88 ;
  SYMMETRY X Y ;
  SITE merac_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.925 1.58 1.185 3.02 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.665 1.58 7.925 3.02 ;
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
        RECT 3.315 2.255 3.575 3.39 ;
      LAYER Metal2 ;
        RECT 3.3 2.3 5.11 2.5 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.275 1.845 5.535 3.39 ;
      LAYER Metal2 ;
        RECT 3.74 1.89 5.55 2.09 ;
    END
  END Y_N
  OBS
    LAYER Metal1 ;
      RECT 9.22 0.22 9.48 3.23 ;
      RECT 0.485 0.705 0.745 3.23 ;
      RECT 8.21 0.705 8.48 3.23 ;
      RECT 8.78 1.115 9.04 3.02 ;
      RECT 3.755 1.845 4.015 3.02 ;
      RECT 4.835 2.255 5.095 3.02 ;
      RECT 2.005 2.67 2.265 3.02 ;
      RECT 6.585 2.67 6.845 3.02 ;
      RECT 2.84 2.7 3.1 3.05 ;
      RECT 5.75 2.7 6.01 3.05 ;
      RECT 4.295 2.795 4.555 3.23 ;
      RECT 0.485 3.23 0.9 3.39 ;
      RECT 1.21 3.23 1.98 3.39 ;
      RECT 2.29 3.23 3.315 3.39 ;
      RECT 3.575 3.23 3.73 3.39 ;
      RECT 4.04 3.23 4.81 3.39 ;
      RECT 5.12 3.23 5.275 3.39 ;
      RECT 5.535 3.23 6.56 3.39 ;
      RECT 6.87 3.23 7.64 3.39 ;
      RECT 7.95 3.23 8.72 3.39 ;
      RECT 9.1 3.23 9.48 3.39 ;
      RECT 3.135 3.39 3.395 5.07 ;
      RECT 5.455 3.39 5.715 4.28 ;
      RECT 0.925 3.6 1.185 5.28 ;
      RECT 3.755 3.6 4.015 4.28 ;
      RECT 4.835 3.6 5.095 4.28 ;
      RECT 7.665 3.6 7.925 5.28 ;
      RECT 3.755 4.28 4.25 4.54 ;
      RECT 4.56 4.28 5.095 4.54 ;
      RECT 5.415 4.28 5.715 4.54 ;
      RECT 3.99 4.54 4.25 4.7 ;
      RECT 4.56 4.54 4.82 4.7 ;
      RECT 5.415 4.54 5.675 5.07 ;
      RECT 3.575 4.72 3.81 4.91 ;
      RECT 5 4.72 5.235 4.91 ;
      RECT 3.575 4.91 3.965 5.07 ;
      RECT 4.275 4.91 4.535 5.66 ;
      RECT 4.845 4.91 5.235 5.07 ;
      RECT 0.925 5.28 3.68 5.44 ;
      RECT 5.13 5.28 7.925 5.44 ;
    LAYER Metal2 ;
      RECT 0.47 0.75 8.495 0.95 ;
  END
END scal_inv_n

END LIBRARY
