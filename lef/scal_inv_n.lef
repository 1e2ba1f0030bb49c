VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO scal_inv_n
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN scal_inv_n 0 0 ;
  SIZE 9.6 BY 5.88 ;
  SYMMETRY X Y ;
  SITE merac_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.895 1.58 1.155 3.02 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.335 1.58 7.595 3.02 ;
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
        RECT 3.165 2.255 3.425 3.59 ;
      LAYER Metal2 ;
        RECT 3.15 2.3 4.9 2.5 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.065 1.845 5.325 3.59 ;
      LAYER Metal2 ;
        RECT 3.59 1.89 5.34 2.09 ;
    END
  END Y_N
  OBS
    LAYER Metal1 ;
      RECT 8.795 0.22 9.055 3.23 ;
      RECT 8.355 1.115 8.615 3.02 ;
      RECT 3.605 1.845 3.865 3.02 ;
      RECT 4.625 2.255 4.885 3.02 ;
      RECT 1.915 2.67 2.175 3.02 ;
      RECT 6.315 2.67 6.575 3.02 ;
      RECT 4.115 2.795 4.375 3.23 ;
      RECT 0.64 3.23 0.9 3.945 ;
      RECT 1.15 3.23 1.92 3.59 ;
      RECT 2.17 3.23 3.165 3.59 ;
      RECT 3.425 3.23 3.61 3.59 ;
      RECT 3.86 3.23 4.63 3.59 ;
      RECT 4.88 3.23 5.065 3.59 ;
      RECT 5.325 3.23 6.32 3.59 ;
      RECT 6.57 3.23 7.34 3.59 ;
      RECT 7.59 3.23 8.36 3.945 ;
      RECT 8.61 3.23 9.055 3.39 ;
      RECT 2.755 4.01 5.735 4.27 ;
    LAYER Metal2 ;
      RECT 0.625 3.7 8.12 3.9 ;
  END
END scal_inv_n

END LIBRARY
