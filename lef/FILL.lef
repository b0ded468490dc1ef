VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO FILL
    CLASS CORE SPACER ;
    FOREIGN FILL 0 0 ;
    ORIGIN 0 0 ;
    SIZE 0.42 BY 5.04 ;
    SYMMETRY X Y ;
    SITE ElstakSite ;
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 4.82 0.42 5.26 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 0.42 0.22 ;
        END
    END VSS
END FILL
END LIBRARY

