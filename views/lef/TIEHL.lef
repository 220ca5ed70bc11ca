# written by kadelo/lef.py (make lef) from build/gds/TIEHL.gds and build/cdl/TIEHL.cdl
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO TIEHL
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN TIEHL 0 0 ;
  SIZE 2.4 BY 5.46 ;
  SYMMETRY X Y ;
  SITE KadeloSite ;
  PIN H
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 1.57 0.825 3.09 ;
        RECT 0.615 3.09 1.34 3.35 ;
        RECT 1.18 3.35 1.34 4.47 ;
    END
  END H
  PIN L
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.18 0.81 1.34 1.83 ;
        RECT 1.34 1.57 1.88 1.83 ;
        RECT 1.575 1.83 1.88 3.35 ;
    END
  END L
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT -0.08 2.72 0.08 5.24 ;
        RECT 2.32 2.72 2.4 5.68 ;
        RECT 2.4 2.72 2.48 5.46 ;
        RECT 1.72 3.565 1.88 5.24 ;
        RECT 0.64 3.595 0.8 5.24 ;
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
        RECT 1.72 0.22 1.88 1.325 ;
    END
  END VSS
END TIEHL

END LIBRARY
