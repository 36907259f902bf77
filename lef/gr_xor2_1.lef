VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO gr_xor2_1
  CLASS CORE ;
  FOREIGN gr_xor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.285 0.845 3.615 1.015 ;
        RECT 3.365 0.845 4.455 1.015 ;
        RECT 4.205 0.845 4.535 1.015 ;
        RECT 4.285 0.765 4.455 1.275 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.525 0.845 0.855 1.015 ;
        RECT 0.605 0.845 0.775 1.615 ;
        RECT 2.445 0.845 2.775 1.015 ;
    END
  END B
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
        RECT 1.065 0.255 1.235 1.695 ;
        RECT 1.065 1.525 1.920 1.695 ;
        RECT 1.750 1.525 1.920 2.200 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 5.060 0.085 ;
        RECT 0.000 2.635 5.060 2.805 ;
        RECT 0.195 0.255 0.365 0.585 ;
        RECT 0.195 1.870 0.365 2.805 ;
        RECT 1.065 1.870 1.235 2.200 ;
        RECT 1.405 1.185 1.735 1.355 ;
        RECT 1.485 1.185 3.115 1.355 ;
        RECT 1.750 -0.085 1.920 0.585 ;
        RECT 2.310 1.185 2.480 2.200 ;
        RECT 2.945 0.255 3.115 1.355 ;
        RECT 3.630 -0.085 3.800 0.585 ;
        RECT 3.630 1.870 3.800 2.805 ;
        RECT 4.550 0.255 4.720 0.585 ;
        RECT 4.550 1.870 4.720 2.200 ;
      LAYER met1 ;
        RECT 0.095 0.380 0.465 0.610 ;
        RECT 0.195 0.425 4.720 0.565 ;
        RECT 0.505 0.815 0.875 1.045 ;
        RECT 0.605 0.860 2.695 1.000 ;
        RECT 0.965 1.920 1.335 2.150 ;
        RECT 1.065 1.965 4.720 2.105 ;
        RECT 2.425 0.815 2.795 1.045 ;
        RECT 4.450 0.380 4.820 0.610 ;
        RECT 4.450 1.920 4.820 2.150 ;
  END
END gr_xor2_1

END LIBRARY
