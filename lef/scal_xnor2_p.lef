VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO scal_xnor2_p
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN scal_xnor2_p 0 0 ;
  SIZE 19.2 BY 5.88 ;
  SYMMETRY X Y ;
  SITE merac_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.165 1.24 6.365 2.135 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.405 1.92 5.605 2.88 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.785 1.58 5.985 2.535 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.545 0.4 6.745 1.795 ;
    END
  END B_N
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0 2.74 19.2 3.14 ;
    END
  END PC
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 1.16 19.2 1.36 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 4.52 19.2 4.72 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.66 19.2 6.1 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 19.2 0.22 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.12 2.49 15.38 3.625 ;
      LAYER Metal2 ;
        RECT 15.105 3.38 16.405 3.58 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 16.57 2.49 16.83 4.355 ;
      LAYER Metal2 ;
        RECT 15.545 4.11 16.845 4.31 ;
    END
  END Y_N
  OBS
    LAYER Metal1 ;
      RECT 9.825 0.22 10.085 0.97 ;
      RECT 6.515 0.4 6.545 0.56 ;
      RECT 6.745 0.4 6.775 0.56 ;
      RECT 7.545 0.44 8.685 0.6 ;
      RECT 8.685 0.44 8.945 0.97 ;
      RECT 10.965 0.44 12.105 0.6 ;
      RECT 12.105 0.44 12.365 0.97 ;
      RECT 7.545 0.6 7.805 0.97 ;
      RECT 10.965 0.6 11.225 0.97 ;
      RECT 6.96 0.645 7.25 0.855 ;
      RECT 9.24 0.645 9.53 0.855 ;
      RECT 10.38 0.645 10.67 0.855 ;
      RECT 12.66 0.645 12.95 0.855 ;
      RECT 8.115 0.81 8.375 1.565 ;
      RECT 11.535 0.81 11.795 3.77 ;
      RECT 6.975 0.855 7.235 0.97 ;
      RECT 9.255 0.855 9.515 0.97 ;
      RECT 10.395 0.855 10.655 0.97 ;
      RECT 12.675 0.855 12.935 0.97 ;
      RECT 3.065 0.9 6.545 1.06 ;
      RECT 9.54 1.18 9.8 3.77 ;
      RECT 10.11 1.18 10.37 1.975 ;
      RECT 2.045 1.24 6.165 1.4 ;
      RECT 8.1 1.565 8.39 1.775 ;
      RECT 1.535 1.58 5.785 1.74 ;
      RECT 8.97 1.58 9.23 2.88 ;
      RECT 12.155 1.8 15.56 2.06 ;
      RECT 15.56 1.8 15.82 2.28 ;
      RECT 2.555 1.92 5.405 2.08 ;
      RECT 16.13 1.93 16.39 2.28 ;
      RECT 6.365 1.975 8.66 2.135 ;
      RECT 10.095 1.975 10.385 2.185 ;
      RECT 12.155 2.06 12.445 2.185 ;
      RECT 1.28 2.34 1.54 3.375 ;
      RECT 1.79 2.34 2.05 4.105 ;
      RECT 2.3 2.34 2.56 4.91 ;
      RECT 2.81 2.34 3.07 4.925 ;
      RECT 3.32 2.34 3.58 3.375 ;
      RECT 3.945 2.34 4.205 4.925 ;
      RECT 4.455 2.34 4.715 4.925 ;
      RECT 4.965 2.34 5.225 4.105 ;
      RECT 13.41 2.34 13.855 2.65 ;
      RECT 14.105 2.34 14.365 2.65 ;
      RECT 17.585 2.34 17.845 2.65 ;
      RECT 18.095 2.34 18.54 2.65 ;
      RECT 5.985 2.375 7.52 2.535 ;
      RECT 15.715 2.465 16.235 2.675 ;
      RECT 14.365 2.49 15.12 2.65 ;
      RECT 15.38 2.49 15.535 2.65 ;
      RECT 16.415 2.49 16.57 2.65 ;
      RECT 16.83 2.49 17.585 2.65 ;
      RECT 13.41 2.65 13.67 3.375 ;
      RECT 18.28 2.65 18.54 4.925 ;
      RECT 5.605 2.72 8.97 2.88 ;
      RECT 14.645 2.83 14.905 5.66 ;
      RECT 17.045 2.83 17.305 3.18 ;
      RECT 13.85 2.86 14.11 3.21 ;
      RECT 15.56 2.86 15.82 4.355 ;
      RECT 16.13 2.86 16.39 3.625 ;
      RECT 17.84 2.86 18.1 3.21 ;
      RECT 1.265 3.375 1.555 3.585 ;
      RECT 3.305 3.375 3.595 3.585 ;
      RECT 13.395 3.375 13.685 3.585 ;
      RECT 9.54 3.77 14.465 4.03 ;
      RECT 1.775 4.105 2.065 4.315 ;
      RECT 4.95 4.105 5.24 4.315 ;
      RECT 0.945 4.375 1.235 4.725 ;
      RECT 0.64 4.91 0.9 5.66 ;
      RECT 1.28 4.91 2.56 5.07 ;
      RECT 2.795 4.925 3.085 5.135 ;
      RECT 3.93 4.925 4.22 5.135 ;
      RECT 4.44 4.925 4.73 5.135 ;
      RECT 18.265 4.925 18.555 5.135 ;
    LAYER Metal2 ;
      RECT 6.96 0.65 9.53 0.85 ;
      RECT 10.38 0.65 12.95 0.85 ;
      RECT 8.1 1.57 8.39 2.18 ;
      RECT 8.39 1.98 12.445 2.18 ;
      RECT 15.83 2.47 16.12 2.74 ;
      RECT 1.265 3.38 13.685 3.58 ;
      RECT 15.105 3.58 15.335 4 ;
      RECT 14.175 3.8 15.105 4 ;
      RECT 1.775 4.11 5.24 4.31 ;
      RECT 2.795 4.93 4.22 5.13 ;
      RECT 4.44 4.93 18.555 5.13 ;
  END
END scal_xnor2_p

END LIBRARY
