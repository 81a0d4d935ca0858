VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN correction ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 20000 ) ;
COMPONENTS 16 ;
    - FILLER_0_0 sg13g2_fill_1 + SOURCE DIST + PLACED ( 17760 18900 ) N ;
    - FILLER_0_1 sg13g2_fill_1 + SOURCE DIST + PLACED ( 18240 18900 ) N ;
    - FILLER_0_2 sg13g2_fill_2 + SOURCE DIST + PLACED ( 18720 18900 ) N ;
    - _1_ sg13g2_inv_1 + PLACED ( 17760 15120 ) FS ;
    - clkbuf_0_clk sg13g2_buf_4 + SOURCE TIMING + PLACED ( 19200 15120 ) FS ;
    - clkload0 sg13g2_buf_1 + SOURCE TIMING + PLACED ( 17760 11340 ) N ;
    - input1 sg13g2_buf_1 + SOURCE TIMING + PLACED ( 18720 11340 ) N ;
    - output2 sg13g2_buf_1 + SOURCE TIMING + PLACED ( 19680 11340 ) N ;
    - stage1\[0\]$_DFF_NP0_ sg13g2_dfrbpq_1 + PLACED ( 17760 7560 ) FS ;
    - tie3 sg13g2_tielo + PLACED ( 17760 3780 ) N ;
    - tie4 sg13g2_tielo + PLACED ( 18240 3780 ) N ;
    - tie5 sg13g2_tielo + PLACED ( 18720 3780 ) N ;
    - tie6 sg13g2_tielo + PLACED ( 19200 3780 ) N ;
    - tie7 sg13g2_tielo + PLACED ( 19680 3780 ) N ;
    - tie8 sg13g2_tielo + PLACED ( 17760 0 ) N ;
    - tie9 sg13g2_tielo + PLACED ( 18240 0 ) N ;
END COMPONENTS
END DESIGN
