# Pin access case: OBS Metal2 0.01 um under M2.b from a Metal2 landing, in y
#
# Pin A is a Metal1 bar at x 0.40 to 0.56, y 1.60 to 2.18. The cell is three
# sites wide, so the inner Metal2 grid lines are x 0.48 and 0.96, and only x
# 0.48 crosses pin A, on tracks 4 and 5 (y 1.68 and 2.10). The Metal2 landing at
# (0.48, 2.10) is x 0.38 to 0.58, y 1.955 to 2.245. The OBS wire on the same
# grid line starts at y 2.445, 0.20 um above it, so the point is lost. The
# landing at (0.48, 1.68) ends at y 1.825, well clear.
# Expected: A has 1 point (x 0.48; y 1.68) and fails.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO case_metal2_y
    CLASS CORE ;
    FOREIGN case_metal2_y 0 0 ;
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
        LAYER Metal2 ;
            RECT 0.38 2.445 0.58 3 ;
    END
END case_metal2_y
END LIBRARY
