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
        RECT 6.365 1.24 6.565 2.135 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.605 1.92 5.805 2.88 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.985 1.58 6.185 2.535 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.745 0.4 6.945 1.795 ;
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
        RECT 15.32 2.49 15.58 3.625 ;
      LAYER Metal2 ;
        RECT 15.305 3.38 16.605 3.58 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 16.77 2.49 17.03 4.355 ;
      LAYER Metal2 ;
        RECT 15.745 4.11 17.045 4.31 ;
    END
  END Y_N
  OBS
    LAYER Metal1 ;
      RECT 1.21 0.22 1.47 0.64 ;
      RECT 3.02 0.22 3.28 0.64 ;
      RECT 10.025 0.22 10.285 0.97 ;
      RECT 6.715 0.4 6.745 0.56 ;
      RECT 6.945 0.4 6.975 0.56 ;
      RECT 7.745 0.44 8.885 0.6 ;
      RECT 8.885 0.44 9.145 0.97 ;
      RECT 11.165 0.44 12.305 0.6 ;
      RECT 12.305 0.44 12.565 0.97 ;
      RECT 0.47 0.48 0.9 0.85 ;
      RECT 1.78 0.48 2.225 0.64 ;
      RECT 2.45 0.48 2.725 0.645 ;
      RECT 7.745 0.6 8.005 0.97 ;
      RECT 11.165 0.6 11.425 0.97 ;
      RECT 1.935 0.64 2.225 0.855 ;
      RECT 2.435 0.645 2.725 0.855 ;
      RECT 7.16 0.645 7.45 0.855 ;
      RECT 9.44 0.645 9.73 0.855 ;
      RECT 10.58 0.645 10.87 0.855 ;
      RECT 12.86 0.645 13.15 0.855 ;
      RECT 8.315 0.81 8.575 1.565 ;
      RECT 11.735 0.81 11.995 3.77 ;
      RECT 0.47 0.85 1.755 1.01 ;
      RECT 7.175 0.855 7.435 0.97 ;
      RECT 9.455 0.855 9.715 0.97 ;
      RECT 10.595 0.855 10.855 0.97 ;
      RECT 12.875 0.855 13.135 0.97 ;
      RECT 3.265 0.9 6.745 1.06 ;
      RECT 0.47 1.01 0.73 3.765 ;
      RECT 9.74 1.18 10 3.77 ;
      RECT 10.31 1.18 10.57 1.975 ;
      RECT 2.245 1.24 6.365 1.4 ;
      RECT 8.3 1.565 8.59 1.775 ;
      RECT 1.735 1.58 5.985 1.74 ;
      RECT 9.17 1.58 9.43 2.88 ;
      RECT 12.355 1.8 15.76 2.06 ;
      RECT 15.76 1.8 16.02 2.28 ;
      RECT 2.755 1.92 5.605 2.08 ;
      RECT 16.33 1.93 16.59 2.28 ;
      RECT 6.565 1.975 8.86 2.135 ;
      RECT 10.295 1.975 10.585 2.185 ;
      RECT 12.355 2.06 12.645 2.185 ;
      RECT 1.48 2.34 1.74 3.375 ;
      RECT 1.99 2.34 2.25 4.105 ;
      RECT 2.5 2.34 2.76 4.845 ;
      RECT 3.01 2.34 3.27 4.925 ;
      RECT 3.52 2.34 3.78 3.375 ;
      RECT 4.145 2.34 4.405 4.925 ;
      RECT 4.655 2.34 4.915 4.925 ;
      RECT 5.165 2.34 5.425 4.105 ;
      RECT 13.61 2.34 14.055 2.65 ;
      RECT 14.305 2.34 14.565 2.86 ;
      RECT 17.785 2.34 18.045 2.86 ;
      RECT 18.295 2.34 18.74 2.65 ;
      RECT 6.185 2.375 7.72 2.535 ;
      RECT 15.915 2.465 16.435 2.675 ;
      RECT 14.565 2.49 15.32 2.65 ;
      RECT 15.58 2.49 15.735 2.65 ;
      RECT 16.615 2.49 16.77 2.65 ;
      RECT 17.03 2.49 17.785 2.65 ;
      RECT 13.61 2.65 13.87 3.375 ;
      RECT 18.48 2.65 18.74 4.925 ;
      RECT 5.805 2.72 9.17 2.88 ;
      RECT 0.91 2.765 1.2 3.115 ;
      RECT 14.845 2.83 15.105 5.66 ;
      RECT 17.245 2.83 17.505 3.18 ;
      RECT 14.05 2.86 14.565 3.02 ;
      RECT 15.76 2.86 16.02 4.355 ;
      RECT 16.33 2.86 16.59 3.625 ;
      RECT 17.785 2.86 18.3 3.02 ;
      RECT 1.465 3.375 1.755 3.585 ;
      RECT 3.505 3.375 3.795 3.585 ;
      RECT 13.595 3.375 13.885 3.585 ;
      RECT 0.47 3.765 1.55 4.025 ;
      RECT 1.55 3.765 1.795 4.845 ;
      RECT 9.74 3.77 14.665 4.03 ;
      RECT 1.975 4.105 2.265 4.315 ;
      RECT 5.15 4.105 5.44 4.315 ;
      RECT 1.045 4.375 1.335 4.54 ;
      RECT 1.01 4.54 1.37 4.7 ;
      RECT 1.045 4.7 1.335 4.725 ;
      RECT 0.64 4.845 0.9 5.66 ;
      RECT 1.48 4.845 2.76 5.005 ;
      RECT 2.995 4.925 3.285 5.135 ;
      RECT 4.13 4.925 4.42 5.135 ;
      RECT 4.64 4.925 4.93 5.135 ;
      RECT 18.465 4.925 18.755 5.135 ;
    LAYER Metal2 ;
      RECT 1.935 0.24 10.58 0.44 ;
      RECT 10.58 0.24 10.87 0.85 ;
      RECT 1.935 0.44 2.225 0.85 ;
      RECT 2.435 0.65 9.73 0.85 ;
      RECT 10.87 0.65 13.15 0.85 ;
      RECT 8.3 1.57 8.59 2.18 ;
      RECT 8.59 1.98 12.645 2.18 ;
      RECT 16.03 2.47 16.32 2.74 ;
      RECT 1.465 3.38 13.885 3.58 ;
      RECT 15.305 3.58 15.535 4 ;
      RECT 14.375 3.8 15.305 4 ;
      RECT 1.975 4.11 5.44 4.31 ;
      RECT 2.995 4.93 4.42 5.13 ;
      RECT 4.64 4.93 18.755 5.13 ;
  END
END scal_xnor2_p

END LIBRARY
