VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO gr_fa_1
  CLASS CORE ;
  FOREIGN gr_fa_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.580 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.445 0.845 0.775 1.015 ;
        RECT 0.445 0.845 0.775 1.615 ;
        RECT 4.485 0.845 4.815 1.015 ;
        RECT 5.015 0.845 5.345 1.015 ;
        RECT 7.505 0.845 7.835 1.015 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.405 1.205 2.735 1.695 ;
        RECT 2.485 1.205 2.655 1.695 ;
        RECT 4.085 1.125 4.255 1.455 ;
        RECT 4.085 1.205 4.255 1.695 ;
        RECT 5.505 1.205 5.835 1.695 ;
        RECT 5.505 1.205 5.835 2.295 ;
        RECT 5.585 1.205 5.755 1.695 ;
        RECT 8.950 1.125 9.120 1.455 ;
        RECT 8.950 1.205 9.120 1.695 ;
    END
  END B
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.205 0.425 3.535 2.295 ;
        RECT 3.205 0.845 3.535 1.015 ;
        RECT 3.285 0.425 3.455 1.015 ;
        RECT 5.985 0.845 6.315 1.015 ;
        RECT 6.065 0.425 6.235 1.015 ;
        RECT 8.110 0.845 8.440 1.015 ;
        RECT 8.190 0.425 8.360 1.015 ;
    END
  END CIN
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 10.580 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 10.580 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 10.770 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 10.580 2.960 ;
    END
  END VPWR
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.365 0.255 1.695 2.295 ;
        RECT 1.445 0.255 1.615 1.695 ;
        RECT 1.445 1.525 1.615 2.295 ;
    END
  END COUT
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 10.105 0.255 10.435 2.295 ;
        RECT 10.185 0.255 10.355 1.695 ;
        RECT 10.185 1.525 10.355 2.295 ;
    END
  END SUM
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 10.580 0.085 ;
        RECT 0.000 2.635 10.580 2.805 ;
        RECT 0.195 -0.085 0.365 0.595 ;
        RECT 0.195 1.870 0.365 2.805 ;
        RECT 0.790 0.255 0.960 0.595 ;
        RECT 0.790 1.870 0.960 2.295 ;
        RECT 1.875 1.185 2.205 1.355 ;
        RECT 2.220 -0.085 2.390 0.595 ;
        RECT 2.220 1.870 2.390 2.805 ;
        RECT 2.750 0.255 2.920 0.595 ;
        RECT 2.750 1.870 2.920 2.295 ;
        RECT 3.705 0.255 3.875 1.355 ;
        RECT 3.705 1.185 3.875 2.295 ;
        RECT 4.830 -0.085 5.000 0.595 ;
        RECT 4.830 1.870 5.000 2.805 ;
        RECT 6.485 0.255 6.655 2.295 ;
        RECT 6.485 1.870 6.655 2.295 ;
        RECT 6.825 1.105 6.995 1.435 ;
        RECT 7.165 0.255 7.335 1.355 ;
        RECT 7.165 1.185 8.780 1.355 ;
        RECT 7.165 1.525 7.335 2.295 ;
        RECT 7.165 1.525 8.780 1.695 ;
        RECT 7.850 -0.085 8.020 0.595 ;
        RECT 7.850 1.870 8.020 2.805 ;
        RECT 8.610 0.255 8.780 1.355 ;
        RECT 8.610 1.525 8.780 2.295 ;
        RECT 9.215 -0.085 9.385 0.595 ;
        RECT 9.215 1.870 9.385 2.805 ;
        RECT 9.555 1.125 9.725 1.455 ;
        RECT 9.555 1.205 9.725 2.295 ;
      LAYER met1 ;
        RECT 0.465 0.815 0.755 1.045 ;
        RECT 0.525 0.860 7.755 1.000 ;
        RECT 0.730 0.395 1.020 0.625 ;
        RECT 0.730 2.095 1.020 2.325 ;
        RECT 0.790 0.440 2.920 0.580 ;
        RECT 0.790 2.140 2.920 2.280 ;
        RECT 1.895 1.155 2.185 1.385 ;
        RECT 1.955 1.200 6.995 1.340 ;
        RECT 2.425 1.495 2.715 1.725 ;
        RECT 2.485 1.540 9.120 1.680 ;
        RECT 2.690 0.395 2.980 0.625 ;
        RECT 2.690 2.095 2.980 2.325 ;
        RECT 3.225 0.395 3.515 0.625 ;
        RECT 3.285 0.440 8.360 0.580 ;
        RECT 3.645 1.155 3.935 1.385 ;
        RECT 4.025 1.495 4.315 1.725 ;
        RECT 4.505 0.815 4.795 1.045 ;
        RECT 5.035 0.815 5.325 1.045 ;
        RECT 5.525 1.495 5.815 1.725 ;
        RECT 6.005 0.395 6.295 0.625 ;
        RECT 6.425 2.095 6.715 2.325 ;
        RECT 6.485 2.140 9.725 2.280 ;
        RECT 6.765 1.155 7.055 1.385 ;
        RECT 7.525 0.815 7.815 1.045 ;
        RECT 8.130 0.395 8.420 0.625 ;
        RECT 8.890 1.495 9.180 1.725 ;
        RECT 9.495 2.095 9.785 2.325 ;
  END
END gr_fa_1

END LIBRARY
