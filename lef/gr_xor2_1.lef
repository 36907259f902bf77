VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO gr_xor2_1
  CLASS CORE ;
  FOREIGN gr_xor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.140 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.090 1.185 1.340 1.355 ;
        RECT 1.170 1.185 2.075 1.355 ;
        RECT 1.825 0.425 2.155 1.355 ;
        RECT 1.905 1.185 2.155 1.355 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.125 0.775 1.455 ;
        RECT 0.605 1.205 0.775 1.695 ;
        RECT 0.605 1.205 0.775 2.295 ;
        RECT 0.605 1.525 2.555 1.695 ;
        RECT 2.385 1.125 2.555 1.455 ;
        RECT 2.385 1.205 2.555 1.695 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.140 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.140 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 4.330 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 4.140 2.960 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.725 0.255 2.895 1.355 ;
        RECT 2.725 1.185 3.455 1.355 ;
        RECT 3.205 1.185 3.535 2.295 ;
        RECT 3.285 1.185 3.455 2.295 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 4.140 0.085 ;
        RECT 0.000 2.635 4.140 2.805 ;
        RECT 0.195 -0.085 0.365 0.595 ;
        RECT 0.195 0.845 0.365 2.295 ;
        RECT 0.905 0.255 1.075 1.015 ;
        RECT 1.435 -0.085 1.605 0.595 ;
        RECT 1.435 1.870 1.605 2.805 ;
        RECT 2.120 1.870 2.290 2.295 ;
        RECT 2.725 1.870 2.895 2.805 ;
        RECT 3.420 0.845 3.750 1.015 ;
        RECT 3.765 -0.085 3.935 0.595 ;
        RECT 3.765 1.870 3.935 2.295 ;
      LAYER met1 ;
        RECT 0.135 0.815 0.425 1.045 ;
        RECT 0.195 0.860 3.670 1.000 ;
        RECT 0.845 0.815 1.135 1.045 ;
        RECT 2.060 2.095 2.350 2.325 ;
        RECT 2.120 2.140 3.935 2.280 ;
        RECT 3.440 0.815 3.730 1.045 ;
        RECT 3.705 2.095 3.995 2.325 ;
  END
END gr_xor2_1

END LIBRARY
