VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO scal_inv_n
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN scal_inv_n 0 0 ;
  SIZE 9.12 BY 5.88 ;
  SYMMETRY X Y ;
  SITE merac_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.925 3.6 1.185 4.36 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.115 3.6 6.375 4.36 ;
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
        RECT 2.795 2.255 3.055 3.39 ;
      LAYER Metal2 ;
        RECT 2.78 2.3 4.08 2.5 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.245 1.525 4.505 3.39 ;
      LAYER Metal2 ;
        RECT 3.22 1.57 4.52 1.77 ;
    END
  END Y_N
  OBS
    LAYER Metal1 ;
      RECT 1.35 0.22 1.61 0.97 ;
      RECT 2.32 0.22 2.58 3.05 ;
      RECT 0.64 0.81 1.1 0.97 ;
      RECT 0.64 0.97 0.9 3.23 ;
      RECT 1.08 1.155 1.37 1.505 ;
      RECT 3.235 1.525 3.495 3.02 ;
      RECT 3.805 2.255 4.065 3.02 ;
      RECT 7.605 2.67 7.865 3.02 ;
      RECT 4.72 2.7 4.98 3.05 ;
      RECT 1.495 2.86 2.04 3.39 ;
      RECT 5.26 2.86 5.805 3.39 ;
      RECT 3.39 3.205 3.91 3.415 ;
      RECT 0.485 3.23 0.9 3.39 ;
      RECT 2.04 3.23 2.795 3.39 ;
      RECT 3.055 3.23 3.21 3.39 ;
      RECT 4.09 3.23 4.245 3.39 ;
      RECT 4.505 3.23 5.26 3.39 ;
      RECT 6.4 3.23 7.58 3.39 ;
      RECT 7.89 3.23 8.15 4.91 ;
      RECT 0.485 3.39 0.745 4.54 ;
      RECT 2.615 3.39 2.875 4.28 ;
      RECT 4.425 3.39 4.685 4.28 ;
      RECT 7.32 3.39 7.58 4.7 ;
      RECT 3.235 3.6 3.495 4.7 ;
      RECT 3.805 3.6 4.065 4.7 ;
      RECT 1.185 4.1 2.2 4.36 ;
      RECT 5.1 4.1 6.115 4.36 ;
      RECT 2.38 4.28 2.875 4.54 ;
      RECT 4.425 4.28 4.92 4.54 ;
      RECT 1.94 4.36 2.2 5.28 ;
      RECT 5.1 4.36 5.36 5.28 ;
      RECT 0.485 4.54 1.185 4.7 ;
      RECT 2.38 4.54 2.64 5.07 ;
      RECT 4.66 4.54 4.92 5.07 ;
      RECT 0.64 4.91 0.9 5.66 ;
      RECT 1.21 4.91 1.47 5.325 ;
      RECT 2.95 4.91 3.34 5.07 ;
      RECT 3.52 4.91 3.78 5.66 ;
      RECT 3.96 4.91 4.35 5.07 ;
      RECT 7.035 4.91 7.295 5.325 ;
      RECT 7.605 4.91 8.15 5.66 ;
      RECT 3.105 5.07 3.34 5.325 ;
      RECT 3.96 5.07 4.195 5.325 ;
      RECT 1.94 5.28 2.925 5.44 ;
      RECT 4.375 5.28 5.36 5.44 ;
    LAYER Metal2 ;
      RECT 3.505 3.14 3.795 3.41 ;
      RECT 0.47 3.7 7.595 3.9 ;
      RECT 1.195 5.08 3.365 5.28 ;
      RECT 3.93 5.08 7.31 5.28 ;
  END
END scal_inv_n

END LIBRARY
