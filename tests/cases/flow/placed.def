VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN pll_ctrl ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 5000 5000 ) ;
COMPONENTS 7 ;
    - and_gate AND3x1_ASAP7_75t_R + PLACED ( 1000 2000 ) N ;
    - buffer BUFx2_ASAP7_75t_R + SOURCE TIMING + PLACED ( 1324 2000 ) N ;
    - tie_mirrored TIEHIx1_ASAP7_75t_R + PLACED ( 2000 2270 ) FS ;
    - tie_left TIEHIx1_ASAP7_75t_R + PLACED ( 2162 2000 ) N ;
    - tie_right TIEHIx1_ASAP7_75t_R + PLACED ( 2500 2000 ) N ;
    - \flop[0]$_DFF_PN0_ DFFASRHQNx1_ASAP7_75t_R + PLACED ( 3000 2000 ) N ;
    - PHY_EDGE_ROW_0_Left_1 TAPCELL_ASAP7_75t_R + SOURCE DIST + FIXED ( 2052 2160 ) N ;
END COMPONENTS
END DESIGN
