VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO merac_tielo
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN merac_tielo 0 0 ;
  SIZE 2.4 BY 5.88 ;
  SYMMETRY X Y ;
  SITE merac_site ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 0.55 1.545 4.52 ;
    END
  END LO
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0 2.74 2.4 3.14 ;
    END
  END PC
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 1.16 2.4 1.36 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 4.52 2.4 4.72 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.66 2.4 6.1 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.64 0.22 0.9 1.15 ;
      RECT 1.15 0.55 1.335 1.15 ;
      RECT 0.895 1.36 1.155 4.7 ;
      RECT 0.895 4.7 1.335 4.96 ;
      RECT 1.335 4.7 1.545 5.17 ;
      RECT 0.64 5.17 0.9 5.66 ;
      RECT 1.15 5.17 1.545 5.33 ;
  END
END merac_tielo

END LIBRARY
