VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO merac_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN merac_buf_1 0 0 ;
  SIZE 3.36 BY 5.88 ;
  SYMMETRY X Y ;
  SITE merac_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.895 1.17 1.155 4.42 ;
    END
  END A
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0 2.74 3.36 3.14 ;
    END
  END PC
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 1.16 3.36 1.36 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 4.52 3.36 4.72 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.66 3.36 6.1 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.9 0.55 3.11 5.33 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 0.64 0.22 0.9 0.96 ;
      RECT 1.885 0.22 2.145 1.15 ;
      RECT 1.15 0.55 1.665 0.96 ;
      RECT 2.395 0.55 2.9 1.15 ;
      RECT 1.455 0.96 1.665 2.62 ;
      RECT 2.14 1.36 2.4 4.14 ;
      RECT 1.455 2.62 2.14 2.88 ;
      RECT 1.455 2.88 1.665 4.63 ;
      RECT 1.885 4.35 2.145 5.66 ;
      RECT 2.395 4.35 2.9 5.33 ;
      RECT 0.64 4.63 0.9 5.66 ;
      RECT 1.15 4.63 1.665 5.33 ;
  END
END merac_buf_1

END LIBRARY
