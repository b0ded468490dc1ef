VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO TAP
    CLASS CORE WELLTAP ;
    FOREIGN TAP 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.68 BY 5.04 ;
    SYMMETRY X Y ;
    SITE ElstakSite ;
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 4.82 1.68 5.26 ;
                RECT 0.76 4.06 0.92 5.04 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 1.68 0.22 ;
                RECT 0.34 0 0.5 0.62 ;
                RECT 0.76 0 0.92 0.62 ;
                RECT 1.18 0 1.34 0.62 ;
        END
    END VSS
END TAP
END LIBRARY

