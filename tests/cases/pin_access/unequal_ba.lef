# Pin access case: two pins with unequal counts, B before A
#
# Pin A is a Metal1 bar at x 0.40 to 0.56, y 1.60 to 2.60, on grid line x 0.48
# and tracks 4, 5 and 6 (y 1.68, 2.10 and 2.52). Pin B is a bar at x 0.88 to 1.04,
# y 1.60 to 2.18, on grid line x 0.96 and tracks 4 and 5.
# The widest Metal1 landing on A ends at x 0.625, 0.255 um from B, and the
# widest on B starts at x 0.815, 0.255 um from A. The landings nearest a rail end
# at y 1.535 and 2.665. No shape is in Metal2 or Via1.
# Expected: A has 3 points, B has 2, and the least count is 2, on B.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO case_unequal
    CLASS CORE ;
    FOREIGN case_unequal 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.44 BY 5.04 ;
    SYMMETRY X Y ;
    SITE opril_core ;
    PIN B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.88 1.6 1.04 2.18 ;
        END
    END B
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.4 1.6 0.56 2.6 ;
        END
    END A
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal1 ;
                RECT 0 4.82 1.44 5.26 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 1.44 0.22 ;
        END
    END VSS
END case_unequal
END LIBRARY
