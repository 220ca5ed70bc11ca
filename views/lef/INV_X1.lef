# written by kadelo/lef.py (make lef) from build/gds/INV_X1.gds and build/cdl/INV_X1.cdl
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO INV_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN INV_X1 0 0 ;
  SIZE 1.92 BY 5.46 ;
  SYMMETRY X Y ;
  SITE KadeloSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.61 1.57 0.825 3.35 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.095 0.81 1.305 4.47 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT -0.08 2.72 0.08 5.24 ;
        RECT 1.84 2.72 1.92 5.68 ;
        RECT 1.92 2.72 2 5.46 ;
        RECT 0.61 3.565 0.77 5.24 ;
        RECT -0.08 5.24 1.84 5.46 ;
        RECT 0 5.46 1.84 5.68 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.84 0 ;
        RECT 1.84 -0.22 1.92 2.2 ;
        RECT -0.08 0 1.84 0.22 ;
        RECT 1.92 0 2 2.2 ;
        RECT -0.08 0.22 0.08 2.2 ;
        RECT 0.61 0.22 0.77 1.375 ;
    END
  END VSS
END INV_X1

END LIBRARY
