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
        RECT 6.18 1.24 6.38 2.135 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.42 1.92 5.62 2.88 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.8 1.58 6 2.535 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.56 0.4 6.76 1.795 ;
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
        RECT 15.135 2.49 15.395 3.625 ;
      LAYER Metal2 ;
        RECT 15.12 3.38 16.42 3.58 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 16.585 2.49 16.845 4.355 ;
      LAYER Metal2 ;
        RECT 15.56 4.11 16.86 4.31 ;
    END
  END Y_N
  OBS
    LAYER Metal1 ;
      RECT 1.21 0.22 1.47 0.64 ;
      RECT 3.02 0.22 3.28 0.64 ;
      RECT 9.84 0.22 10.1 0.97 ;
      RECT 6.53 0.4 6.56 0.56 ;
      RECT 6.76 0.4 6.79 0.56 ;
      RECT 7.56 0.44 8.7 0.6 ;
      RECT 8.7 0.44 8.96 0.97 ;
      RECT 10.98 0.44 12.12 0.6 ;
      RECT 12.12 0.44 12.38 0.97 ;
      RECT 0.47 0.48 0.9 0.85 ;
      RECT 1.78 0.48 2.225 0.64 ;
      RECT 2.45 0.48 2.725 0.645 ;
      RECT 7.56 0.6 7.82 0.97 ;
      RECT 10.98 0.6 11.24 0.97 ;
      RECT 1.935 0.64 2.225 0.855 ;
      RECT 2.435 0.645 2.725 0.855 ;
      RECT 6.975 0.645 7.265 0.855 ;
      RECT 9.255 0.645 9.545 0.855 ;
      RECT 10.395 0.645 10.685 0.855 ;
      RECT 12.675 0.645 12.965 0.855 ;
      RECT 8.13 0.81 8.39 1.565 ;
      RECT 11.55 0.81 11.81 3.77 ;
      RECT 0.47 0.85 1.755 1.01 ;
      RECT 6.99 0.855 7.25 0.97 ;
      RECT 9.27 0.855 9.53 0.97 ;
      RECT 10.41 0.855 10.67 0.97 ;
      RECT 12.69 0.855 12.95 0.97 ;
      RECT 3.08 0.9 6.56 1.06 ;
      RECT 0.47 1.01 0.73 3.765 ;
      RECT 9.555 1.18 9.815 3.77 ;
      RECT 10.125 1.18 10.385 1.975 ;
      RECT 2.06 1.24 6.18 1.4 ;
      RECT 8.115 1.565 8.405 1.775 ;
      RECT 1.55 1.58 5.8 1.74 ;
      RECT 8.985 1.58 9.245 2.88 ;
      RECT 12.17 1.8 15.575 2.06 ;
      RECT 15.575 1.8 15.835 2.28 ;
      RECT 2.57 1.92 5.42 2.08 ;
      RECT 16.145 1.93 16.405 2.28 ;
      RECT 6.38 1.975 8.675 2.135 ;
      RECT 10.11 1.975 10.4 2.185 ;
      RECT 12.17 2.06 12.46 2.185 ;
      RECT 1.295 2.34 1.555 3.375 ;
      RECT 1.805 2.34 2.065 4.105 ;
      RECT 2.315 2.34 2.575 4.91 ;
      RECT 2.825 2.34 3.085 4.925 ;
      RECT 3.335 2.34 3.595 3.375 ;
      RECT 3.96 2.34 4.22 4.925 ;
      RECT 4.47 2.34 4.73 4.925 ;
      RECT 4.98 2.34 5.24 4.105 ;
      RECT 13.425 2.34 13.87 2.65 ;
      RECT 14.12 2.34 14.38 2.86 ;
      RECT 17.6 2.34 17.86 2.86 ;
      RECT 18.11 2.34 18.555 2.65 ;
      RECT 6 2.375 7.535 2.535 ;
      RECT 15.73 2.465 16.25 2.675 ;
      RECT 14.38 2.49 15.135 2.65 ;
      RECT 15.395 2.49 15.55 2.65 ;
      RECT 16.43 2.49 16.585 2.65 ;
      RECT 16.845 2.49 17.6 2.65 ;
      RECT 13.425 2.65 13.685 3.375 ;
      RECT 18.295 2.65 18.555 4.925 ;
      RECT 5.62 2.72 8.985 2.88 ;
      RECT 0.91 2.765 1.2 3.115 ;
      RECT 14.66 2.83 14.92 5.66 ;
      RECT 17.06 2.83 17.32 3.18 ;
      RECT 13.865 2.86 14.38 3.02 ;
      RECT 15.575 2.86 15.835 4.355 ;
      RECT 16.145 2.86 16.405 3.625 ;
      RECT 17.6 2.86 18.115 3.02 ;
      RECT 1.28 3.375 1.57 3.585 ;
      RECT 3.32 3.375 3.61 3.585 ;
      RECT 13.41 3.375 13.7 3.585 ;
      RECT 0.47 3.765 1.35 4.025 ;
      RECT 1.35 3.765 1.61 4.91 ;
      RECT 9.555 3.77 14.48 4.03 ;
      RECT 1.79 4.105 2.08 4.315 ;
      RECT 4.965 4.105 5.255 4.315 ;
      RECT 0.88 4.375 1.17 4.725 ;
      RECT 0.64 4.91 0.9 5.66 ;
      RECT 1.15 4.91 2.575 5.07 ;
      RECT 2.81 4.925 3.1 5.135 ;
      RECT 3.945 4.925 4.235 5.135 ;
      RECT 4.455 4.925 4.745 5.135 ;
      RECT 18.28 4.925 18.57 5.135 ;
    LAYER Metal2 ;
      RECT 1.935 0.24 10.395 0.44 ;
      RECT 10.395 0.24 10.685 0.85 ;
      RECT 1.935 0.44 2.225 0.85 ;
      RECT 2.435 0.65 9.545 0.85 ;
      RECT 10.685 0.65 12.965 0.85 ;
      RECT 8.115 1.57 8.405 2.18 ;
      RECT 8.405 1.98 12.46 2.18 ;
      RECT 15.845 2.47 16.135 2.74 ;
      RECT 1.28 3.38 13.7 3.58 ;
      RECT 15.12 3.58 15.35 4 ;
      RECT 14.19 3.8 15.12 4 ;
      RECT 1.79 4.11 5.255 4.31 ;
      RECT 2.81 4.93 4.235 5.13 ;
      RECT 4.455 4.93 18.57 5.13 ;
  END
END scal_xnor2_p

END LIBRARY
