# Pin access case: OBS Metal1 at exactly M1.b (0.18 um) from a Metal1 landing,
# in y
#
# Pin A is a Metal1 bar at x 0.40 to 0.56, y 1.60 to 2.18. The cell is three
# sites wide, so the inner Metal2 grid lines are x 0.48 and 0.96, and only x
# 0.48 crosses pin A, on tracks 4 and 5 (y 1.68 and 2.10). An OBS Metal1 bar
# lies at x 0.30 to 0.66, y 2.385 to 2.545. At (0.48, 2.10) the Metal1 landing
# of 0.21 by 0.29 um ends at y 2.245, 0.14 um below the bar, and the landing of
# 0.29 by 0.21 um ends at y 2.205, 0.18 um below it. The 0.29 by 0.21 landing
# clears it, so the point stays. At (0.48, 1.68) the landings end at y 1.825 or
# lower, well clear.
# Expected: A has 2 points (x 0.48; y 1.68 2.1).
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO case_metal1_y
    CLASS CORE ;
    FOREIGN case_metal1_y 0 0 ;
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
        LAYER Metal1 ;
            RECT 0.3 2.385 0.66 2.545 ;
    END
END case_metal1_y
END LIBRARY
