# Pin-access case: an inverter-like cell whose input A lies wholly under obstructions. Metal1
# OBS closes on A from both sides 0.10 um away, and Metal2 OBS covers the cell from rail to
# rail, so no Via1 can land on A. Output Y stays open on both layers. The pin-access test must
# name A in every orientation and fail.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO CASE_UNDER_OBS
    CLASS CORE ;
    FOREIGN CASE_UNDER_OBS 0 0 ;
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
        END
    END A
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 2.02 0.43 2.18 4.62 ;
        END
    END Y
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 4.82 2.52 5.26 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 2.52 0.22 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
            RECT 0.34 0.43 0.66 4.62 ;
            RECT 1.02 0.43 1.66 4.62 ;
            RECT 0.76 0.43 0.92 1.17 ;
            RECT 0.76 2.19 0.92 4.62 ;
        LAYER Metal2 ;
            RECT 0 0.3 1.66 4.74 ;
    END
END CASE_UNDER_OBS
END LIBRARY
