VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO scal_inv_p
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN scal_inv_p 0 0 ;
  SIZE 9.6 BY 5.88 ;
  SYMMETRY X Y ;
  SITE merac_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.895 2.86 1.155 4.3 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.335 2.86 7.595 4.3 ;
    END
  END A_N
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0 2.74 9.6 3.14 ;
    END
  END PC
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 1.16 9.6 1.36 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 4.52 9.6 4.72 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.66 9.6 6.1 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.6 0.22 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.165 2.29 3.425 3.625 ;
      LAYER Metal2 ;
        RECT 3.15 3.38 4.9 3.58 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.065 2.29 5.325 4.035 ;
      LAYER Metal2 ;
        RECT 3.59 3.79 5.34 3.99 ;
    END
  END Y_N
  OBS
    LAYER Metal1 ;
      RECT 2.755 1.61 5.735 1.87 ;
      RECT 0.64 1.935 0.9 2.65 ;
      RECT 7.59 1.935 8.36 2.65 ;
      RECT 1.15 2.29 1.92 2.65 ;
      RECT 2.17 2.29 3.165 2.65 ;
      RECT 3.425 2.29 3.61 2.65 ;
      RECT 3.86 2.29 4.63 2.65 ;
      RECT 4.88 2.29 5.065 2.65 ;
      RECT 5.325 2.29 6.32 2.65 ;
      RECT 6.57 2.29 7.34 2.65 ;
      RECT 8.61 2.49 9.055 2.65 ;
      RECT 4.115 2.65 4.375 3.085 ;
      RECT 8.795 2.65 9.055 5.66 ;
      RECT 1.915 2.86 2.175 3.21 ;
      RECT 3.605 2.86 3.865 4.035 ;
      RECT 4.625 2.86 4.885 3.625 ;
      RECT 6.315 2.86 6.575 3.21 ;
      RECT 8.355 2.86 8.615 4.765 ;
    LAYER Metal2 ;
      RECT 0.625 1.98 8.12 2.18 ;
  END
END scal_inv_p

END LIBRARY
