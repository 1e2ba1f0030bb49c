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
        RECT 6.315 1.24 6.515 2.135 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.555 1.92 5.755 2.88 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.935 1.58 6.135 2.535 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.695 0.4 6.895 1.795 ;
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
        RECT 15.27 2.49 15.53 3.625 ;
      LAYER Metal2 ;
        RECT 15.255 3.38 16.555 3.58 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 16.72 2.49 16.98 4.355 ;
      LAYER Metal2 ;
        RECT 15.695 4.11 16.995 4.31 ;
    END
  END Y_N
  OBS
    LAYER Metal1 ;
      RECT 1.21 0.22 1.47 0.64 ;
      RECT 3.02 0.22 3.28 0.64 ;
      RECT 9.975 0.22 10.235 0.97 ;
      RECT 6.665 0.4 6.695 0.56 ;
      RECT 6.895 0.4 6.925 0.56 ;
      RECT 7.695 0.44 8.835 0.6 ;
      RECT 8.835 0.44 9.095 0.97 ;
      RECT 11.115 0.44 12.255 0.6 ;
      RECT 12.255 0.44 12.515 0.97 ;
      RECT 0.47 0.48 0.9 0.85 ;
      RECT 1.78 0.48 2.225 0.64 ;
      RECT 2.45 0.48 2.725 0.645 ;
      RECT 7.695 0.6 7.955 0.97 ;
      RECT 11.115 0.6 11.375 0.97 ;
      RECT 1.935 0.64 2.225 0.855 ;
      RECT 2.435 0.645 2.725 0.855 ;
      RECT 7.11 0.645 7.4 0.855 ;
      RECT 9.39 0.645 9.68 0.855 ;
      RECT 10.53 0.645 10.82 0.855 ;
      RECT 12.81 0.645 13.1 0.855 ;
      RECT 8.265 0.81 8.525 1.565 ;
      RECT 11.685 0.81 11.945 3.77 ;
      RECT 0.47 0.85 1.755 1.01 ;
      RECT 7.125 0.855 7.385 0.97 ;
      RECT 9.405 0.855 9.665 0.97 ;
      RECT 10.545 0.855 10.805 0.97 ;
      RECT 12.825 0.855 13.085 0.97 ;
      RECT 3.215 0.9 6.695 1.06 ;
      RECT 0.47 1.01 0.73 3.765 ;
      RECT 9.69 1.18 9.95 3.77 ;
      RECT 10.26 1.18 10.52 1.975 ;
      RECT 2.195 1.24 6.315 1.4 ;
      RECT 8.25 1.565 8.54 1.775 ;
      RECT 1.685 1.58 5.935 1.74 ;
      RECT 9.12 1.58 9.38 2.88 ;
      RECT 12.305 1.8 15.71 2.06 ;
      RECT 15.71 1.8 15.97 2.28 ;
      RECT 2.705 1.92 5.555 2.08 ;
      RECT 16.28 1.93 16.54 2.28 ;
      RECT 6.515 1.975 8.81 2.135 ;
      RECT 10.245 1.975 10.535 2.185 ;
      RECT 12.305 2.06 12.595 2.185 ;
      RECT 1.43 2.34 1.69 3.375 ;
      RECT 1.94 2.34 2.2 4.105 ;
      RECT 2.45 2.34 2.71 4.91 ;
      RECT 2.96 2.34 3.22 4.925 ;
      RECT 3.47 2.34 3.73 3.375 ;
      RECT 4.095 2.34 4.355 4.925 ;
      RECT 4.605 2.34 4.865 4.925 ;
      RECT 5.115 2.34 5.375 4.105 ;
      RECT 13.56 2.34 14.005 2.65 ;
      RECT 14.255 2.34 14.515 2.86 ;
      RECT 17.735 2.34 17.995 2.86 ;
      RECT 18.245 2.34 18.69 2.65 ;
      RECT 6.135 2.375 7.67 2.535 ;
      RECT 15.865 2.465 16.385 2.675 ;
      RECT 14.515 2.49 15.27 2.65 ;
      RECT 15.53 2.49 15.685 2.65 ;
      RECT 16.565 2.49 16.72 2.65 ;
      RECT 16.98 2.49 17.735 2.65 ;
      RECT 13.56 2.65 13.82 3.375 ;
      RECT 18.43 2.65 18.69 4.925 ;
      RECT 5.755 2.72 9.12 2.88 ;
      RECT 0.91 2.765 1.2 3.115 ;
      RECT 14.795 2.83 15.055 5.66 ;
      RECT 17.195 2.83 17.455 3.18 ;
      RECT 14 2.86 14.515 3.02 ;
      RECT 15.71 2.86 15.97 4.355 ;
      RECT 16.28 2.86 16.54 3.625 ;
      RECT 17.735 2.86 18.25 3.02 ;
      RECT 1.415 3.375 1.705 3.585 ;
      RECT 3.455 3.375 3.745 3.585 ;
      RECT 13.545 3.375 13.835 3.585 ;
      RECT 0.47 3.765 1.35 4.025 ;
      RECT 1.35 3.765 1.745 4.91 ;
      RECT 9.69 3.77 14.615 4.03 ;
      RECT 1.925 4.105 2.215 4.315 ;
      RECT 5.1 4.105 5.39 4.315 ;
      RECT 0.88 4.375 1.17 4.725 ;
      RECT 0.64 4.91 0.9 5.66 ;
      RECT 1.15 4.91 2.71 5.07 ;
      RECT 2.945 4.925 3.235 5.135 ;
      RECT 4.08 4.925 4.37 5.135 ;
      RECT 4.59 4.925 4.88 5.135 ;
      RECT 18.415 4.925 18.705 5.135 ;
    LAYER Metal2 ;
      RECT 1.935 0.24 10.53 0.44 ;
      RECT 10.53 0.24 10.82 0.85 ;
      RECT 1.935 0.44 2.225 0.85 ;
      RECT 2.435 0.65 9.68 0.85 ;
      RECT 10.82 0.65 13.1 0.85 ;
      RECT 8.25 1.57 8.54 2.18 ;
      RECT 8.54 1.98 12.595 2.18 ;
      RECT 15.98 2.47 16.27 2.74 ;
      RECT 1.415 3.38 13.835 3.58 ;
      RECT 15.255 3.58 15.485 4 ;
      RECT 14.325 3.8 15.255 4 ;
      RECT 1.925 4.11 5.39 4.31 ;
      RECT 2.945 4.93 4.37 5.13 ;
      RECT 4.59 4.93 18.705 5.13 ;
  END
END scal_xnor2_p

END LIBRARY
