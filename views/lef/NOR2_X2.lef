# written by kadelo/lef.py (make lef) from build/gds/NOR2_X2.gds and build/cdl/NOR2_X2.cdl
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO NOR2_X2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN NOR2_X2 0 0 ;
  SIZE 3.36 BY 5.46 ;
  SYMMETRY X Y ;
  SITE KadeloSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.095 1.57 1.305 3.35 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.055 1.57 2.32 2.38 ;
        RECT 2.055 2.38 2.37 2.54 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.575 0.52 1.81 4.84 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT -0.08 2.72 0.08 5.24 ;
        RECT 3.28 2.72 3.36 5.68 ;
        RECT 3.36 2.72 3.44 5.46 ;
        RECT 0.49 3.595 0.65 5.24 ;
        RECT 2.63 3.595 2.79 5.24 ;
        RECT -0.08 5.24 3.28 5.46 ;
        RECT 0 5.46 3.28 5.68 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.28 0 ;
        RECT 3.28 -0.22 3.36 2.2 ;
        RECT -0.08 0 3.28 0.22 ;
        RECT 3.36 0 3.44 2.2 ;
        RECT -0.08 0.22 0.08 2.2 ;
        RECT 1.14 0.22 1.3 1.255 ;
        RECT 2.16 0.22 2.32 1.255 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.44 2.38 0.7 2.54 ;
        RECT 2.58 2.38 2.84 2.54 ;
        RECT 0.49 2.54 0.65 3.35 ;
        RECT 2.63 2.54 2.79 3.35 ;
  END
END NOR2_X2

END LIBRARY
