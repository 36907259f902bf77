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
        RECT 2.365 1.105 2.695 1.275 ;
        RECT 2.445 0.765 2.615 1.275 ;
        RECT 2.445 1.105 3.095 1.275 ;
        RECT 2.845 1.105 3.175 1.275 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.720 1.445 2.050 1.615 ;
        RECT 1.800 1.445 3.995 1.615 ;
        RECT 3.745 1.445 4.075 1.615 ;
        RECT 3.825 1.445 3.995 1.955 ;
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
        RECT 1.065 0.255 1.235 1.955 ;
        RECT 1.065 1.785 1.235 2.465 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 4.600 0.085 ;
        RECT 0.000 2.635 4.600 2.805 ;
        RECT 0.175 -0.085 0.345 0.585 ;
        RECT 0.175 1.785 0.345 2.465 ;
        RECT 0.310 1.105 0.640 1.275 ;
        RECT 1.585 2.135 1.755 2.805 ;
        RECT 2.015 1.785 2.185 2.465 ;
        RECT 2.660 -0.085 2.830 0.585 ;
        RECT 2.660 2.135 2.830 2.805 ;
        RECT 3.345 0.255 3.515 1.275 ;
        RECT 4.245 -0.085 4.415 0.585 ;
        RECT 4.245 1.105 4.415 2.465 ;
      LAYER met1 ;
        RECT 0.075 1.755 0.445 1.985 ;
        RECT 0.175 1.785 2.185 1.955 ;
        RECT 0.290 1.075 0.660 1.305 ;
        RECT 0.390 1.105 4.415 1.275 ;
        RECT 1.915 1.755 2.285 1.985 ;
        RECT 3.245 1.075 3.615 1.305 ;
        RECT 4.145 1.075 4.515 1.305 ;
  END
END gr_xor2_1

END LIBRARY
