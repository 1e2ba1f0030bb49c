VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO merac_buf_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN merac_buf_4 0 0 ;
  SIZE 3.84 BY 5.88 ;
  SYMMETRY X Y ;
  SITE merac_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.895 1.36 1.155 3.58 ;
    END
  END A
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0 2.74 3.84 3.14 ;
    END
  END PC
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 1.16 3.84 1.36 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 4.52 3.84 4.72 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.66 3.84 6.1 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.41 0.605 3.62 5.275 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 0.64 0.22 0.9 1.15 ;
      RECT 1.885 0.22 2.145 1.89 ;
      RECT 2.905 0.22 3.165 1.89 ;
      RECT 1.15 0.55 1.665 1.15 ;
      RECT 2.395 0.55 2.655 1.89 ;
      RECT 1.455 1.15 1.665 2.43 ;
      RECT 2.14 2.1 2.91 3.02 ;
      RECT 1.455 2.43 2.14 2.69 ;
      RECT 1.455 2.69 1.665 5.33 ;
      RECT 1.885 3.23 2.145 5.66 ;
      RECT 2.395 3.23 2.655 5.33 ;
      RECT 2.905 3.23 3.165 5.66 ;
      RECT 0.64 3.79 0.9 5.66 ;
      RECT 1.15 3.79 1.455 5.33 ;
    LAYER Metal2 ;
      RECT 2.38 0.65 3.66 0.85 ;
      RECT 2.38 5.03 3.66 5.23 ;
  END
END merac_buf_4

END LIBRARY
