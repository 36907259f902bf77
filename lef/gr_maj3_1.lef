VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO gr_maj3_1
  CLASS CORE ;
  FOREIGN gr_maj3_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.520 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.905 1.185 2.235 1.355 ;
        RECT 1.985 1.105 2.155 1.615 ;
        RECT 3.355 1.185 3.685 1.355 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.525 1.185 0.855 1.355 ;
        RECT 0.605 1.105 0.775 1.615 ;
        RECT 0.605 1.185 1.305 1.355 ;
        RECT 1.055 1.185 1.385 1.355 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.825 1.185 3.155 1.355 ;
        RECT 2.905 0.765 3.075 1.355 ;
    END
  END C
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.520 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.520 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 5.710 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 5.520 2.960 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.745 0.255 4.915 1.015 ;
        RECT 4.745 0.845 4.915 2.200 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 5.520 0.085 ;
        RECT 0.000 2.635 5.520 2.805 ;
        RECT 0.195 0.255 0.365 0.585 ;
        RECT 0.195 1.870 0.365 2.200 ;
        RECT 0.870 -0.085 1.040 0.585 ;
        RECT 0.870 1.870 1.040 2.805 ;
        RECT 2.445 0.255 2.615 1.015 ;
        RECT 2.445 0.845 2.615 2.200 ;
        RECT 3.170 0.255 3.340 0.585 ;
        RECT 3.170 1.870 3.340 2.200 ;
        RECT 3.700 -0.085 3.870 0.585 ;
        RECT 3.700 1.870 3.870 2.805 ;
        RECT 3.885 0.845 4.215 1.015 ;
      LAYER met1 ;
        RECT 0.095 0.380 0.465 0.610 ;
        RECT 0.095 1.920 0.465 2.150 ;
        RECT 0.195 0.425 3.340 0.565 ;
        RECT 0.195 1.965 3.340 2.105 ;
        RECT 1.885 1.155 2.255 1.385 ;
        RECT 1.985 1.200 3.605 1.340 ;
        RECT 2.345 0.815 2.715 1.045 ;
        RECT 2.445 0.860 4.135 1.000 ;
        RECT 3.070 0.380 3.440 0.610 ;
        RECT 3.070 1.920 3.440 2.150 ;
        RECT 3.335 1.155 3.705 1.385 ;
        RECT 3.865 0.815 4.235 1.045 ;
  END
END gr_maj3_1

END LIBRARY
