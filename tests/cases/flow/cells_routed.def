VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN tiny ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 40000 40000 ) ;
COMPONENTS 9 ;
    - _1_ sg13g2_inv_1 + PLACED ( 20160 15120 ) N ;
    - _2_ sg13g2_nand2_1 + PLACED ( 21120 15120 ) FS ;
    - _3_ sg13g2_dfrbpq_1 + PLACED ( 22080 18900 ) N ;
    - _4_ sg13g2_dfrbpq_1 + PLACED ( 22080 22680 ) FS ;
    - clkbuf_0_CLK sg13g2_buf_4 + SOURCE TIMING + PLACED ( 24000 15120 ) N ;
    - output1 sg13g2_buf_1 + SOURCE TIMING + PLACED ( 25920 15120 ) N ;
    - hold2 sg13g2_dlygate4sd3_1 + SOURCE TIMING + PLACED ( 25920 18900 ) FS ;
    - FILLER_0_0 sg13g2_fill_2 + SOURCE DIST + PLACED ( 19200 15120 ) N ;
    - FILLER_0_1 sg13g2_fill_2 + SOURCE DIST + PLACED ( 19200 18900 ) FS ;
END COMPONENTS
PINS 5 ;
END PINS
END DESIGN
