VERSION 5.8 ;
DESIGN tiny ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 7 ;
    - FILLER_0_0 sg13g2_fill_2 + SOURCE DIST + PLACED ( 0 0 ) N ;
    - FILLER_0_1 sg13g2_fill_1 + SOURCE DIST + PLACED ( 960 0 ) N ;
    - \bit[0]$_DFF_P_ sg13g2_dfrbpq_1 + PLACED ( 1440 0 ) N ;
    - clkload0 sg13g2_inv_1 + SOURCE TIMING + PLACED ( 12000 0 ) N ;
    - input1 sg13g2_buf_1 + SOURCE TIMING + PLACED ( 13440 0 ) N ;
    - output2 sg13g2_buf_1 + SOURCE TIMING + PLACED ( 15360 0 ) N ;
    - \stage.inv sg13g2_inv_1 + PLACED ( 17280 0 ) N ;
END COMPONENTS
END DESIGN
