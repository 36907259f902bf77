VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN rca2 ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 30000 10000 ) ;
COMPONENTS 5 ;
    - TAP_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 1380 2720 ) N ;
    - _1_ sky130_fd_sc_hd__conb_1 + PLACED ( 1840 2720 ) N ;
    - g\[0\].fa.m.u gr_fa_1 + PLACED ( 3220 2720 ) N ;
    - g\[1\].fa.m.u gr_fa_1 + PLACED ( 13340 2720 ) N ;
    - FILLER_0_0 sky130_fd_sc_hd__fill_2 + SOURCE DIST + PLACED ( 23460 2720 ) N ;
END COMPONENTS
END DESIGN
