VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ecrl_trig_a
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ecrl_trig_a 0 0 ;
  SIZE 8.160 BY 5.040 ;
  SYMMETRY X Y ;
  SITE rovecrl_site ;
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.010 0.330 2.310 0.630 ;
    END
  END EN
  PIN NEGTRIGG
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.670 1.220 6.830 4.240 ;
    END
  END NEGTRIGG
  PIN NEGTRIGGB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.395 1.220 5.555 3.550 ;
    END
  END NEGTRIGGB
  PIN PCLK1
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 2.520 8.160 2.820 ;
    END
  END PCLK1
  PIN PCLK4
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 5.835 0.740 6.135 1.040 ;
    END
  END PCLK4
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 3.600 8.160 3.900 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 8.160 0.150 ;
        RECT 0.000 4.890 8.160 5.190 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.315 0.150 1.475 1.520 ;
      RECT 7.365 0.330 7.665 0.630 ;
      RECT 2.310 0.400 7.365 0.560 ;
      RECT 3.795 0.740 4.095 1.040 ;
      RECT 2.845 0.810 3.795 0.970 ;
      RECT 2.845 0.970 3.005 3.200 ;
      RECT 4.375 1.220 4.535 4.890 ;
      RECT 4.885 1.220 5.045 1.800 ;
      RECT 7.180 1.220 7.340 1.800 ;
      RECT 7.690 1.220 7.850 4.890 ;
      RECT 6.090 1.980 6.390 2.280 ;
      RECT 5.555 2.050 6.090 2.210 ;
      RECT 5.840 2.460 6.130 2.880 ;
      RECT 5.905 2.880 6.065 3.070 ;
      RECT 1.315 2.900 1.475 3.540 ;
      RECT 5.905 3.070 6.320 3.230 ;
      RECT 6.160 3.230 6.320 3.830 ;
      RECT 5.555 3.390 5.810 3.550 ;
      RECT 1.250 3.540 1.540 3.960 ;
      RECT 5.650 3.550 5.810 3.830 ;
      RECT 5.835 4.010 6.135 4.310 ;
      RECT 6.135 4.080 6.670 4.240 ;
  END
END ecrl_trig_a

END LIBRARY
