VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO scal_inv_p
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN scal_inv_p 0 0 ;
  SIZE 9.12 BY 5.88 ;
  SYMMETRY X Y ;
  SITE merac_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.925 1.52 1.185 2.28 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.115 1.52 6.375 2.28 ;
    END
  END A_N
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0 2.74 9.12 3.14 ;
    END
  END PC
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 1.16 9.12 1.36 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 4.52 9.12 4.72 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.66 9.12 6.1 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.12 0.22 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.795 2.49 3.055 3.625 ;
      LAYER Metal2 ;
        RECT 2.78 3.38 4.08 3.58 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.245 2.49 4.505 4.355 ;
      LAYER Metal2 ;
        RECT 3.22 4.11 4.52 4.31 ;
    END
  END Y_N
  OBS
    LAYER Metal1 ;
      RECT 0.64 0.22 0.9 0.97 ;
      RECT 3.52 0.22 3.78 0.97 ;
      RECT 7.605 0.22 8.15 0.97 ;
      RECT 1.94 0.44 2.925 0.6 ;
      RECT 4.375 0.44 5.36 0.6 ;
      RECT 1.21 0.555 1.47 0.97 ;
      RECT 3.105 0.555 3.34 0.81 ;
      RECT 3.96 0.555 4.195 0.81 ;
      RECT 7.035 0.555 7.295 0.97 ;
      RECT 1.94 0.6 2.2 1.52 ;
      RECT 5.1 0.6 5.36 1.52 ;
      RECT 2.38 0.81 2.64 1.34 ;
      RECT 2.95 0.81 3.34 0.97 ;
      RECT 3.96 0.81 4.35 0.97 ;
      RECT 4.66 0.81 4.92 1.34 ;
      RECT 7.89 0.97 8.15 2.65 ;
      RECT 0.485 1.18 1.185 1.34 ;
      RECT 3.235 1.18 3.495 2.28 ;
      RECT 3.805 1.18 4.065 2.28 ;
      RECT 7.32 1.18 7.58 2.49 ;
      RECT 0.485 1.34 0.745 2.49 ;
      RECT 2.38 1.34 2.875 1.6 ;
      RECT 4.425 1.34 4.92 1.6 ;
      RECT 1.185 1.52 2.2 1.78 ;
      RECT 5.1 1.52 6.115 1.78 ;
      RECT 2.615 1.6 2.875 2.49 ;
      RECT 4.425 1.6 4.685 2.49 ;
      RECT 3.39 2.465 3.91 2.675 ;
      RECT 0.485 2.49 0.9 2.65 ;
      RECT 1.495 2.49 2.04 3.02 ;
      RECT 2.04 2.49 2.795 2.65 ;
      RECT 3.055 2.49 3.21 2.65 ;
      RECT 4.09 2.49 4.245 2.65 ;
      RECT 4.505 2.49 5.26 2.65 ;
      RECT 5.26 2.49 5.805 3.02 ;
      RECT 6.4 2.49 7.58 2.65 ;
      RECT 0.64 2.65 0.9 4.91 ;
      RECT 2.32 2.83 2.58 5.66 ;
      RECT 4.72 2.83 4.98 3.18 ;
      RECT 3.235 2.86 3.495 4.355 ;
      RECT 3.805 2.86 4.065 3.625 ;
      RECT 7.605 2.86 7.865 3.21 ;
      RECT 1.08 4.375 1.37 4.725 ;
      RECT 0.64 4.91 1.1 5.07 ;
      RECT 1.35 4.91 1.61 5.66 ;
    LAYER Metal2 ;
      RECT 1.195 0.6 3.365 0.8 ;
      RECT 3.93 0.6 7.31 0.8 ;
      RECT 0.47 1.98 7.595 2.18 ;
      RECT 3.505 2.47 3.795 2.74 ;
  END
END scal_inv_p

END LIBRARY
