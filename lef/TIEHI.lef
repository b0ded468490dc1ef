VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO TIEHI
    CLASS CORE TIEHIGH ;
    FOREIGN TIEHI 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.68 BY 5.04 ;
    SYMMETRY X Y ;
    SITE ElstakSite ;
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 1.18 2.66 1.34 4.62 ;
        END
    END Y
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 4.82 1.68 5.26 ;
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
                RECT 0 -0.22 1.68 0.22 ;
                RECT 0.34 0.43 0.5 1.37 ;
                RECT 0.34 -0.08 0.5 1.34 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
            RECT 1.18 0.43 1.34 1.37 ;
            RECT 0.76 1.37 0.92 1.99 ;
            RECT 1.18 0.76 1.34 1.76 ;
            RECT 0.76 1.6 1.34 1.76 ;
    END
END TIEHI
END LIBRARY

