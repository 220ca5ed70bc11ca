# written by kadelo/lef.py (make lef) from build/gds/TAP.gds and build/cdl/TAP.cdl
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO TAP
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN TAP 0 0 ;
  SIZE 0.48 BY 5.46 ;
  SYMMETRY X Y ;
  SITE KadeloSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT -0.08 2.72 0.08 5.24 ;
        RECT 0.4 2.72 0.56 5.24 ;
        RECT -0.08 5.24 0.56 5.46 ;
        RECT 0 5.46 0.48 5.68 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.48 0 ;
        RECT -0.08 0 0.56 0.22 ;
        RECT -0.08 0.22 0.08 2.2 ;
        RECT 0.4 0.22 0.56 2.2 ;
    END
  END VSS
END TAP

END LIBRARY
