# written by kadelo/lef.py (make lef) from build/gds/DLYP_X1.gds and build/cdl/DLYP_X1.cdl
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO DLYP_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN DLYP_X1 0 0 ;
  SIZE 6.24 BY 5.46 ;
  SYMMETRY X Y ;
  SITE KadeloSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.415 1.57 5.625 3.35 ;
    END
  END A
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.36 1.57 2.745 3.35 ;
    END
  END B0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.095 1.57 1.36 3.35 ;
        RECT 1.36 2.38 1.41 2.54 ;
    END
  END B1
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.91 0.75 5.145 4.555 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT -0.08 2.72 0.08 5.24 ;
        RECT 6.16 2.72 6.24 5.68 ;
        RECT 6.24 2.72 6.32 5.46 ;
        RECT 3.66 3.535 3.82 5.24 ;
        RECT 1.2 3.57 1.36 5.24 ;
        RECT 2.36 3.57 2.52 5.24 ;
        RECT 5.42 3.65 5.58 5.24 ;
        RECT -0.08 5.24 6.16 5.46 ;
        RECT 0 5.46 6.16 5.68 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.16 0 ;
        RECT 6.16 -0.22 6.24 2.2 ;
        RECT -0.08 0 6.16 0.22 ;
        RECT 6.24 0 6.32 2.2 ;
        RECT -0.08 0.22 0.08 2.2 ;
        RECT 1.2 0.22 1.36 0.78 ;
        RECT 2.36 0.22 2.52 0.78 ;
        RECT 3.66 0.22 3.82 0.78 ;
        RECT 5.42 0.22 5.58 1.315 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.69 0.52 0.85 4.8 ;
        RECT 1.71 0.52 1.87 4.32 ;
        RECT 3.01 0.52 3.17 2.72 ;
        RECT 4.34 0.52 4.5 2.72 ;
        RECT 3.66 1.57 3.82 2.38 ;
        RECT 3.61 2.38 3.87 2.54 ;
        RECT 3.01 2.72 4.5 2.88 ;
        RECT 3.01 3.09 4.34 3.35 ;
        RECT 4.34 3.09 4.5 4.51 ;
        RECT 3.01 3.35 3.17 3.795 ;
        RECT 1.66 4.32 1.92 4.48 ;
        RECT 0.64 4.8 0.9 4.96 ;
  END
END DLYP_X1

END LIBRARY
