VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hv_tap
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hv_tap 0 0 ;
  SIZE 0.960 BY 5.040 ;
  SYMMETRY X Y ;
  SITE HvSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.890 0.960 5.190 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 0.960 0.150 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.400 0.150 0.560 1.620 ;
      RECT 0.400 3.240 0.560 4.890 ;
  END
END hv_tap

END LIBRARY
