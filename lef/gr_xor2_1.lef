VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO gr_xor2_1
  CLASS CORE ;
  FOREIGN gr_xor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.600 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.365 0.425 1.695 1.355 ;
        RECT 1.365 1.185 1.695 1.355 ;
        RECT 3.455 1.105 3.625 1.435 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.425 0.775 1.695 ;
        RECT 0.605 1.125 0.775 1.455 ;
        RECT 0.605 1.205 0.775 1.695 ;
        RECT 3.855 1.205 4.185 1.695 ;
        RECT 3.935 1.205 4.105 1.695 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.600 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.600 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 4.790 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 4.600 2.960 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.345 0.255 2.675 2.295 ;
        RECT 2.425 0.255 2.595 0.595 ;
        RECT 2.425 0.425 2.595 2.295 ;
        RECT 4.200 0.255 4.370 0.595 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 4.600 0.085 ;
        RECT 0.000 2.635 4.600 2.805 ;
        RECT 0.195 0.255 0.365 1.015 ;
        RECT 0.195 0.845 0.365 2.295 ;
        RECT 0.945 -0.085 1.115 0.595 ;
        RECT 1.865 0.255 2.035 1.015 ;
        RECT 1.865 1.870 2.035 2.805 ;
        RECT 2.845 0.845 3.175 1.015 ;
        RECT 3.190 -0.085 3.360 0.595 ;
        RECT 3.190 1.870 3.360 2.295 ;
        RECT 3.670 1.870 3.840 2.805 ;
        RECT 4.200 1.870 4.370 2.295 ;
      LAYER met1 ;
        RECT 0.135 0.815 0.425 1.045 ;
        RECT 0.195 0.860 3.095 1.000 ;
        RECT 0.545 1.495 0.835 1.725 ;
        RECT 0.605 1.540 4.105 1.680 ;
        RECT 1.385 1.155 1.675 1.385 ;
        RECT 1.445 1.200 3.625 1.340 ;
        RECT 1.805 0.815 2.095 1.045 ;
        RECT 2.365 0.395 2.655 0.625 ;
        RECT 2.425 0.440 4.370 0.580 ;
        RECT 2.865 0.815 3.155 1.045 ;
        RECT 3.130 2.095 3.420 2.325 ;
        RECT 3.190 2.140 4.370 2.280 ;
        RECT 3.395 1.155 3.685 1.385 ;
        RECT 3.875 1.495 4.165 1.725 ;
        RECT 4.140 0.395 4.430 0.625 ;
        RECT 4.140 2.095 4.430 2.325 ;
  END
END gr_xor2_1

END LIBRARY
