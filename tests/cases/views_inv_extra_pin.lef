# views_inv_extra_pin.lef: bl_inv_1 abstract with a pin B the CDL lacks
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bl_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN bl_inv_1 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.2 1.52 0.56 1.88 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.845 0.67 1.105 3.09 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.44 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
    END
  END VSS
  PIN VNW
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 3.17 1.44 3.37 ;
    END
  END VNW
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.2 2.4 0.56 2.7 ;
    END
  END B
  PIN VPW
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 0.41 1.44 0.61 ;
    END
  END VPW
  OBS
    LAYER Metal1 ;
        RECT 0.385 0.22 0.545 1.27 ;
        RECT 0.385 2.15 0.545 3.56 ;
  END
END bl_inv_1

END LIBRARY
