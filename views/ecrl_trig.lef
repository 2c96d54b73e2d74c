VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ecrl_trig
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ecrl_trig 0 0 ;
  SIZE 14.880 BY 5.040 ;
  SYMMETRY X Y ;
  SITE rovecrl_site ;
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.725 0.400 2.025 0.700 ;
    END
  END EN
  PIN NEGTRIGG
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.485 1.200 11.645 2.820 ;
    END
  END NEGTRIGG
  PIN PCLK1
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 2.520 14.880 2.820 ;
    END
  END PCLK1
  PIN PCLK4
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 3.510 0.700 3.810 1.000 ;
    END
  END PCLK4
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 3.600 14.880 3.900 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 14.880 0.150 ;
        RECT 0.000 4.890 14.880 5.190 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.285 0.150 1.445 1.500 ;
      RECT 2.305 0.150 2.465 1.500 ;
      RECT 8.425 0.150 8.585 1.500 ;
      RECT 9.445 0.150 9.605 1.500 ;
      RECT 9.955 0.150 10.115 1.500 ;
      RECT 10.975 0.150 11.135 1.500 ;
      RECT 13.015 0.150 13.175 1.500 ;
      RECT 11.925 0.700 12.225 0.930 ;
      RECT 12.225 0.770 12.665 0.930 ;
      RECT 11.925 0.930 12.225 1.000 ;
      RECT 12.505 0.930 12.665 3.200 ;
      RECT 1.795 1.200 1.955 1.750 ;
      RECT 2.815 1.200 2.975 1.830 ;
      RECT 3.325 1.200 3.485 1.750 ;
      RECT 8.935 1.200 9.095 2.160 ;
      RECT 10.465 1.200 10.625 1.750 ;
      RECT 11.995 1.200 12.155 2.510 ;
      RECT 2.235 1.680 2.535 1.980 ;
      RECT 8.355 1.680 8.655 1.980 ;
      RECT 10.905 1.680 11.205 1.980 ;
      RECT 1.795 1.750 2.235 1.910 ;
      RECT 3.325 1.750 8.355 1.910 ;
      RECT 10.465 1.750 10.905 1.910 ;
      RECT 1.795 1.910 1.955 3.200 ;
      RECT 3.325 1.910 3.485 3.340 ;
      RECT 10.465 1.910 10.625 4.170 ;
      RECT 9.885 2.090 10.185 2.390 ;
      RECT 8.425 2.160 9.885 2.320 ;
      RECT 8.425 2.320 8.585 3.200 ;
      RECT 11.930 2.510 12.220 2.830 ;
      RECT 1.285 2.900 1.445 3.540 ;
      RECT 2.305 2.900 2.465 3.540 ;
      RECT 2.815 2.900 2.975 3.340 ;
      RECT 7.915 2.900 8.075 3.540 ;
      RECT 8.935 2.900 9.095 3.750 ;
      RECT 9.445 2.900 9.605 3.420 ;
      RECT 9.955 2.900 10.115 3.540 ;
      RECT 13.015 2.900 13.175 3.420 ;
      RECT 2.815 3.340 3.485 3.500 ;
      RECT 9.445 3.420 9.890 3.580 ;
      RECT 9.890 3.420 9.955 3.960 ;
      RECT 13.015 3.420 13.205 3.580 ;
      RECT 13.205 3.420 13.430 3.960 ;
      RECT 1.220 3.540 1.510 3.960 ;
      RECT 2.240 3.540 2.530 3.960 ;
      RECT 7.850 3.540 8.140 3.960 ;
      RECT 9.955 3.540 10.180 3.960 ;
      RECT 13.430 3.540 13.495 3.960 ;
      RECT 11.670 4.100 11.970 4.170 ;
      RECT 12.690 4.100 12.990 4.400 ;
      RECT 10.465 4.170 12.690 4.330 ;
      RECT 11.670 4.330 11.970 4.400 ;
      RECT 9.700 4.380 9.860 4.890 ;
  END
END ecrl_trig

END LIBRARY
