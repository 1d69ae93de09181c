# Pin access case: an OBS Via1 cut 0.01 um under V1.b from the access cut
#
# Pin A is a Metal1 bar at x 0.40 to 0.56, y 1.60 to 2.18. The cell is three
# sites wide, so the inner Metal2 grid lines are x 0.48 and 0.96, and only x
# 0.48 crosses pin A, on tracks 4 and 5 (y 1.68 and 2.10). The access cut at
# (0.48, 2.10) is x 0.385 to 0.575, y 2.005 to 2.195. The OBS Via1 cut at x
# 0.785 to 0.975, y 2.005 to 2.195, is 0.21 um to its right, so the point is
# lost. The cut at (0.48, 1.68) ends at y 1.775, 0.23 um below the OBS cut's y.
# Expected: A has 1 point (x 0.48; y 1.68) and fails.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO case_via1
    CLASS CORE ;
    FOREIGN case_via1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.44 BY 5.04 ;
    SYMMETRY X Y ;
    SITE opril_core ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.4 1.6 0.56 2.18 ;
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
    OBS
        LAYER Via1 ;
            RECT 0.785 2.005 0.975 2.195 ;
    END
END case_via1
END LIBRARY
