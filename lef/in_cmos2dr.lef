VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO in_cmos2dr
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN in_cmos2dr 0 0 ;
  SIZE 5.76 BY 5.88 ;
  SYMMETRY X Y ;
  SITE merac_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.555 0.55 2.765 3.925 ;
        RECT 3.335 1.17 3.595 4.56 ;
        RECT 2.555 3.925 3.335 4.185 ;
        RECT 2.555 4.185 2.765 5.33 ;
    END
  END A
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0 2.74 5.76 3.14 ;
    END
  END PC
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 1.16 5.76 1.36 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 4.52 5.76 4.72 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.66 5.76 6.1 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.76 0.22 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.86 0.55 5.07 5.33 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.505 0.55 0.715 5.33 ;
    END
  END Y_N
  OBS
    LAYER Metal1 ;
      RECT 1.15 0.22 1.41 0.71 ;
      RECT 3.08 0.22 3.34 0.55 ;
      RECT 4.165 0.22 4.425 0.71 ;
      RECT 0.715 0.55 0.9 0.71 ;
      RECT 1.725 0.55 2.12 0.76 ;
      RECT 2.37 0.55 2.555 0.76 ;
      RECT 2.945 0.55 3.34 0.96 ;
      RECT 3.59 0.55 3.985 0.96 ;
      RECT 4.675 0.55 4.86 0.71 ;
      RECT 1.725 0.76 1.935 4.87 ;
      RECT 0.895 0.92 1.155 1.265 ;
      RECT 4.42 0.92 4.68 4.81 ;
      RECT 2.945 0.96 3.155 3.745 ;
      RECT 3.775 0.96 3.985 2.81 ;
      RECT 2.115 0.97 2.375 1.995 ;
      RECT 0.895 1.265 1.725 1.525 ;
      RECT 0.895 1.525 1.155 4.81 ;
      RECT 1.335 1.705 1.545 5.02 ;
      RECT 3.775 2.81 4.42 3.07 ;
      RECT 3.775 3.07 3.985 4.77 ;
      RECT 2.115 3.455 2.375 4.66 ;
      RECT 3.08 4.77 3.34 5.66 ;
      RECT 3.59 4.77 3.985 5.33 ;
      RECT 1.725 4.87 2.12 5.33 ;
      RECT 2.37 4.87 2.555 5.33 ;
      RECT 0.715 5.02 0.9 5.33 ;
      RECT 1.15 5.02 1.545 5.33 ;
      RECT 4.165 5.02 4.425 5.66 ;
      RECT 4.675 5.02 4.86 5.33 ;
      RECT 1.15 5.33 1.41 5.66 ;
    LAYER Metal2 ;
      RECT 1.295 1.75 2.39 1.95 ;
      RECT 2.1 3.5 3.195 3.7 ;
  END
END in_cmos2dr

END LIBRARY
