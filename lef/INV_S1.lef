VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO INV_S1
    CLASS CORE  ;
    FOREIGN INV_S1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 2.52 BY 5.04 ;
    SYMMETRY X Y ;
    SITE ElstakSite ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.76 1.37 0.92 1.99 ;
                RECT 1.6 1.37 1.76 1.99 ;
                RECT 0.76 1.6 1.76 1.76 ;
        END
    END A
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 2.02 0.43 2.18 1.37 ;
                RECT 2.02 2.66 2.18 4.62 ;
                RECT 2.02 0.76 2.18 4.28 ;
        END
    END Y
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 4.82 2.52 5.26 ;
                RECT 0.34 2.66 0.5 4.62 ;
                RECT 0.34 2.86 0.5 5.12 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 2.52 0.22 ;
                RECT 0.34 0.43 0.5 1.37 ;
                RECT 0.34 -0.08 0.5 1.34 ;
        END
    END VSS
END INV_S1
END LIBRARY

