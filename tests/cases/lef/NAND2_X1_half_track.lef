# a deliberate test case: NAND2_X1 of views/lef with its pin A moved half a Metal2 track (0.24 um) to the right
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO NAND2_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN NAND2_X1 0 0 ;
  SIZE 2.4 BY 5.46 ;
  SYMMETRY X Y ;
  SITE KadeloSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 1.57 2.06 3.35 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 1.57 0.825 3.35 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.66 0.775 1.82 1.375 ;
        RECT 1.095 1.215 1.66 1.375 ;
        RECT 1.095 1.375 1.31 4.47 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT -0.08 2.72 0.08 5.24 ;
        RECT 2.32 2.72 2.4 5.68 ;
        RECT 2.4 2.72 2.48 5.46 ;
        RECT 0.64 3.565 0.8 5.24 ;
        RECT 1.66 3.565 1.82 5.24 ;
        RECT -0.08 5.24 2.32 5.46 ;
        RECT 0 5.46 2.32 5.68 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.32 0 ;
        RECT 2.32 -0.22 2.4 2.2 ;
        RECT -0.08 0 2.32 0.22 ;
        RECT 2.4 0 2.48 2.2 ;
        RECT -0.08 0.22 0.08 2.2 ;
        RECT 0.64 0.22 0.8 1.375 ;
    END
  END VSS
END NAND2_X1

END LIBRARY
