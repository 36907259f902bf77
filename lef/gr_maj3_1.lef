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
        RECT 1.425 1.445 1.755 1.615 ;
        RECT 3.285 1.445 3.615 1.615 ;
        RECT 3.365 1.445 3.535 1.955 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.205 1.105 4.535 1.275 ;
        RECT 4.285 0.765 4.455 1.275 ;
        RECT 4.285 1.105 4.935 1.275 ;
        RECT 4.685 1.105 5.015 1.275 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.365 1.445 2.695 1.615 ;
        RECT 2.445 1.445 2.615 1.955 ;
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
        RECT 0.605 0.255 0.775 0.935 ;
        RECT 0.605 0.765 0.775 2.465 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 5.520 0.085 ;
        RECT 0.000 2.635 5.520 2.805 ;
        RECT 0.945 1.105 1.275 1.275 ;
        RECT 1.025 1.105 3.035 1.275 ;
        RECT 1.240 -0.085 1.410 0.585 ;
        RECT 1.240 2.135 1.410 2.805 ;
        RECT 1.965 0.255 2.135 0.935 ;
        RECT 1.965 1.785 2.135 2.465 ;
        RECT 2.865 0.255 3.035 1.275 ;
        RECT 2.865 1.105 3.035 2.465 ;
        RECT 4.500 -0.085 4.670 0.585 ;
        RECT 4.500 2.135 4.670 2.805 ;
        RECT 4.980 0.255 5.150 0.935 ;
        RECT 4.980 1.785 5.150 2.465 ;
      LAYER met1 ;
        RECT 1.405 1.415 1.775 1.645 ;
        RECT 1.505 1.445 3.535 1.615 ;
        RECT 1.865 0.735 2.235 0.965 ;
        RECT 1.865 1.755 2.235 1.985 ;
        RECT 1.965 0.765 5.150 0.935 ;
        RECT 1.965 1.785 5.150 1.955 ;
        RECT 3.265 1.415 3.635 1.645 ;
        RECT 4.880 0.735 5.250 0.965 ;
        RECT 4.880 1.755 5.250 1.985 ;
  END
END gr_maj3_1

END LIBRARY
