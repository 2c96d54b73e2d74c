VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tap_1
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN tap_1 0 0 ;
  SIZE 2.880 BY 5.040 ;
  SYMMETRY X Y ;
  SITE rovecrl_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 3.600 2.880 3.900 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 2.880 0.150 ;
        RECT 0.000 4.890 2.880 5.190 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.360 0.150 1.520 0.760 ;
      RECT 1.295 3.540 1.585 3.960 ;
      RECT 1.360 4.380 1.520 4.890 ;
  END
END tap_1

END LIBRARY
