VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO gr_ha_1
  CLASS CORE ;
  FOREIGN gr_ha_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.900 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.285 0.765 2.455 1.095 ;
        RECT 4.585 0.845 4.915 1.015 ;
        RECT 4.585 0.845 4.915 1.615 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.765 1.695 1.695 ;
        RECT 1.525 1.125 1.695 1.455 ;
        RECT 1.525 1.205 1.695 1.695 ;
        RECT 4.095 1.125 4.265 1.455 ;
        RECT 4.095 1.205 4.265 1.695 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.900 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 6.900 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 7.090 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 6.900 2.960 ;
    END
  END VPWR
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.130 0.255 0.460 2.295 ;
        RECT 0.210 0.255 0.380 1.015 ;
        RECT 0.210 0.845 0.380 2.295 ;
    END
  END COUT
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.125 0.255 6.295 1.015 ;
        RECT 6.125 0.255 6.295 2.295 ;
        RECT 6.125 0.845 6.295 2.295 ;
    END
  END SUM
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 6.900 0.085 ;
        RECT 0.000 2.635 6.900 2.805 ;
        RECT 0.630 1.185 0.960 1.355 ;
        RECT 0.975 -0.085 1.145 0.595 ;
        RECT 0.975 1.870 1.145 2.805 ;
        RECT 1.905 1.185 2.075 2.295 ;
        RECT 2.665 0.255 2.835 1.355 ;
        RECT 2.665 1.870 2.835 2.805 ;
        RECT 3.225 0.255 3.395 2.295 ;
        RECT 3.565 1.105 3.735 1.435 ;
        RECT 3.830 0.255 4.000 0.595 ;
        RECT 3.830 1.870 4.000 2.295 ;
        RECT 4.360 -0.085 4.530 0.595 ;
        RECT 4.930 0.255 5.100 0.595 ;
        RECT 4.930 1.870 5.100 2.805 ;
        RECT 5.490 -0.085 5.660 0.595 ;
        RECT 5.755 1.125 5.925 1.455 ;
        RECT 5.755 1.205 5.925 2.295 ;
      LAYER met1 ;
        RECT 0.650 1.155 0.940 1.385 ;
        RECT 0.710 1.200 3.735 1.340 ;
        RECT 1.465 1.495 1.755 1.725 ;
        RECT 1.525 1.540 4.265 1.680 ;
        RECT 1.845 1.155 2.135 1.385 ;
        RECT 2.225 0.815 2.515 1.045 ;
        RECT 2.285 0.860 4.835 1.000 ;
        RECT 2.605 1.155 2.895 1.385 ;
        RECT 3.165 2.095 3.455 2.325 ;
        RECT 3.225 2.140 5.925 2.280 ;
        RECT 3.505 1.155 3.795 1.385 ;
        RECT 3.770 0.395 4.060 0.625 ;
        RECT 3.770 2.095 4.060 2.325 ;
        RECT 3.830 0.440 5.100 0.580 ;
        RECT 4.035 1.495 4.325 1.725 ;
        RECT 4.605 0.815 4.895 1.045 ;
        RECT 4.870 0.395 5.160 0.625 ;
        RECT 5.695 2.095 5.985 2.325 ;
  END
END gr_ha_1

END LIBRARY
