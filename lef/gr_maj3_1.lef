VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO gr_maj3_1
  CLASS CORE ;
  FOREIGN gr_maj3_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.950 0.425 2.280 1.015 ;
        RECT 1.950 0.845 2.280 1.015 ;
        RECT 3.520 0.845 3.850 1.015 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.445 1.185 1.775 1.355 ;
        RECT 1.525 0.765 1.695 1.355 ;
        RECT 4.050 1.185 4.380 1.355 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.905 0.425 3.075 1.015 ;
        RECT 2.905 0.765 3.075 1.095 ;
    END
  END C
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.060 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.060 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 5.250 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 5.060 2.960 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.130 0.255 0.460 2.295 ;
        RECT 0.210 0.255 0.380 1.015 ;
        RECT 0.210 0.845 0.380 2.295 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 5.060 0.085 ;
        RECT 0.000 2.635 5.060 2.805 ;
        RECT 0.630 1.205 0.960 1.695 ;
        RECT 0.710 1.205 0.880 1.695 ;
        RECT 0.710 1.525 2.620 1.695 ;
        RECT 0.975 -0.085 1.145 0.595 ;
        RECT 0.975 1.870 1.145 2.805 ;
        RECT 2.450 0.255 2.620 1.695 ;
        RECT 2.450 1.525 2.620 2.295 ;
        RECT 3.335 0.255 3.505 0.595 ;
        RECT 3.335 1.525 3.505 2.295 ;
        RECT 3.335 1.525 4.565 1.695 ;
        RECT 3.865 -0.085 4.035 0.595 ;
        RECT 3.865 1.870 4.035 2.805 ;
        RECT 4.395 0.255 4.565 0.595 ;
        RECT 4.395 1.525 4.565 2.295 ;
      LAYER met1 ;
        RECT 1.465 1.155 1.755 1.385 ;
        RECT 1.525 1.200 4.300 1.340 ;
        RECT 1.970 0.815 2.260 1.045 ;
        RECT 2.030 0.860 3.770 1.000 ;
        RECT 3.275 0.395 3.565 0.625 ;
        RECT 3.335 0.440 4.565 0.580 ;
        RECT 3.540 0.815 3.830 1.045 ;
        RECT 4.070 1.155 4.360 1.385 ;
        RECT 4.335 0.395 4.625 0.625 ;
  END
END gr_maj3_1

END LIBRARY
