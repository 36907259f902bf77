VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO gr_fa_1
  CLASS CORE ;
  FOREIGN gr_fa_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.120 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.135 1.125 1.305 1.455 ;
        RECT 1.135 1.205 1.305 1.695 ;
        RECT 3.065 1.205 3.395 1.695 ;
        RECT 3.145 1.205 3.315 1.695 ;
        RECT 4.200 1.205 4.530 1.695 ;
        RECT 4.280 1.205 4.450 1.695 ;
        RECT 7.005 1.105 7.335 1.695 ;
        RECT 7.085 1.125 7.255 1.455 ;
        RECT 7.085 1.205 7.255 1.695 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.525 0.845 0.855 1.015 ;
        RECT 0.605 0.845 0.775 1.615 ;
        RECT 2.665 0.765 2.835 1.095 ;
        RECT 3.675 0.765 3.845 1.095 ;
        RECT 6.495 0.845 6.825 1.015 ;
    END
  END B
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.105 2.155 1.435 ;
        RECT 1.985 1.185 2.155 2.295 ;
        RECT 4.730 1.185 5.060 1.355 ;
        RECT 6.095 1.105 6.265 1.435 ;
    END
  END CIN
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 10.120 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 10.120 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 10.310 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 10.120 2.960 ;
    END
  END VPWR
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.645 0.255 9.975 2.295 ;
        RECT 9.725 0.255 9.895 1.015 ;
        RECT 9.725 0.845 9.895 2.295 ;
    END
  END COUT
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.965 0.255 8.135 1.695 ;
        RECT 7.965 0.255 8.135 2.295 ;
        RECT 7.965 1.525 8.135 2.295 ;
    END
  END SUM
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 10.120 0.085 ;
        RECT 0.000 2.635 10.120 2.805 ;
        RECT 0.195 0.255 0.365 0.595 ;
        RECT 0.195 1.870 0.365 2.295 ;
        RECT 0.870 -0.085 1.040 0.595 ;
        RECT 0.870 1.870 1.040 2.805 ;
        RECT 1.400 0.255 1.570 0.595 ;
        RECT 1.400 1.870 1.570 2.295 ;
        RECT 2.325 0.255 2.495 0.595 ;
        RECT 2.325 0.425 2.495 2.295 ;
        RECT 3.410 -0.085 3.580 0.595 ;
        RECT 3.410 1.870 3.580 2.805 ;
        RECT 4.015 0.255 4.185 1.015 ;
        RECT 4.015 0.845 5.245 1.015 ;
        RECT 4.015 1.870 4.185 2.295 ;
        RECT 4.545 -0.085 4.715 0.595 ;
        RECT 4.545 1.870 4.715 2.805 ;
        RECT 5.075 0.255 5.245 1.015 ;
        RECT 5.075 1.870 5.245 2.295 ;
        RECT 5.415 0.425 5.585 1.015 ;
        RECT 5.415 0.765 5.585 1.095 ;
        RECT 5.755 0.255 5.925 2.295 ;
        RECT 5.755 1.870 5.925 2.295 ;
        RECT 7.350 -0.085 7.520 0.595 ;
        RECT 7.350 1.870 7.520 2.805 ;
        RECT 8.305 1.205 8.635 1.375 ;
        RECT 8.385 1.205 8.555 2.295 ;
        RECT 8.725 -0.085 8.895 0.595 ;
        RECT 8.725 1.870 8.895 2.805 ;
        RECT 8.985 0.845 9.315 1.015 ;
        RECT 9.065 0.425 9.235 1.015 ;
      LAYER met1 ;
        RECT 0.135 0.395 0.425 0.625 ;
        RECT 0.135 2.095 0.425 2.325 ;
        RECT 0.195 0.440 1.570 0.580 ;
        RECT 0.195 2.140 1.570 2.280 ;
        RECT 0.545 0.815 0.835 1.045 ;
        RECT 0.605 0.860 6.745 1.000 ;
        RECT 1.075 1.495 1.365 1.725 ;
        RECT 1.135 1.540 7.255 1.680 ;
        RECT 1.340 0.395 1.630 0.625 ;
        RECT 1.340 2.095 1.630 2.325 ;
        RECT 1.925 1.155 2.215 1.385 ;
        RECT 1.985 1.200 6.265 1.340 ;
        RECT 2.265 0.395 2.555 0.625 ;
        RECT 2.325 0.440 9.235 0.580 ;
        RECT 2.605 0.815 2.895 1.045 ;
        RECT 3.085 1.495 3.375 1.725 ;
        RECT 3.615 0.815 3.905 1.045 ;
        RECT 3.955 2.095 4.245 2.325 ;
        RECT 4.015 2.140 5.245 2.280 ;
        RECT 4.220 1.495 4.510 1.725 ;
        RECT 4.750 1.155 5.040 1.385 ;
        RECT 5.015 2.095 5.305 2.325 ;
        RECT 5.355 0.395 5.645 0.625 ;
        RECT 5.695 2.095 5.985 2.325 ;
        RECT 5.755 2.140 8.555 2.280 ;
        RECT 6.035 1.155 6.325 1.385 ;
        RECT 6.515 0.815 6.805 1.045 ;
        RECT 7.025 1.495 7.315 1.725 ;
        RECT 8.325 2.095 8.615 2.325 ;
        RECT 9.005 0.395 9.295 0.625 ;
  END
END gr_fa_1

END LIBRARY
