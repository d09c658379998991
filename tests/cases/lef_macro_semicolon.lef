# test case of the LEF check: a one-pin pixel whose MACRO line ends in a semicolon, as lef21 wrote it
VERSION 5.8 ;
MACRO pixel ;
    CLASS BLOCK  ;
    FOREIGN pixel 0.000 0.000 ;
    ORIGIN 0.000 0.125 ;
    SIZE 26.630 BY 22.475 ;
    PIN PH
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 14.845 2.315 15.075 2.965 ;
        END
    END PH
END pixel
END LIBRARY
