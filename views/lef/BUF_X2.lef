# written by kadelo/lef.py (make lef) from build/gds/BUF_X2.gds and build/cdl/BUF_X2.cdl
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO BUF_X2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN BUF_X2 0 0 ;
  SIZE 2.88 BY 5.46 ;
  SYMMETRY X Y ;
  SITE KadeloSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.575 1.57 1.86 3.35 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.05 0.52 1.305 4.84 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT -0.08 2.72 0.08 5.24 ;
        RECT 2.8 2.72 2.88 5.68 ;
        RECT 2.88 2.72 2.96 5.46 ;
        RECT 0.54 3.595 0.7 5.24 ;
        RECT 1.7 3.595 1.86 5.24 ;
        RECT -0.08 5.24 2.8 5.46 ;
        RECT 0 5.46 2.8 5.68 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.8 0 ;
        RECT 2.8 -0.22 2.88 2.2 ;
        RECT -0.08 0 2.8 0.22 ;
        RECT 2.88 0 2.96 2.2 ;
        RECT -0.08 0.22 0.08 2.2 ;
        RECT 0.54 0.22 0.7 1.255 ;
        RECT 1.7 0.22 1.86 1.255 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 2.21 0.52 2.37 2.38 ;
        RECT 0.54 1.57 0.7 2.38 ;
        RECT 0.49 2.38 0.75 2.54 ;
        RECT 2.16 2.38 2.42 2.54 ;
        RECT 0.54 2.54 0.7 3.35 ;
        RECT 2.21 2.54 2.37 4.84 ;
  END
END BUF_X2

END LIBRARY
