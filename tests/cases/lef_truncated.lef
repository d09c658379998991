# test case of the LEF check: a one-pin pixel cut off inside its PIN
VERSION 5.8 ;
MACRO pixel
    CLASS BLOCK  ;
    FOREIGN pixel 0.000 0.000 ;
    ORIGIN 0.000 0.125 ;
    SIZE 26.630 BY 22.475 ;
    PIN PH
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
