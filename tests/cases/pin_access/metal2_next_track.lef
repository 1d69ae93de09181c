# Pin access case: in-cell Metal2 along the next Metal1 track (design review DR14)
#
# Pin A is a Metal1 bar at x 0.40 to 0.56, y 1.60 to 2.18. The cell is three
# sites wide, so the inner Metal2 grid lines are x 0.48 and 0.96, and only x 0.48
# crosses pin A, on tracks 4 and 5 (y 1.68 and 2.10).
# An OBS Metal2 wire 0.20 um wide runs along track 6 (y 2.52), from y 2.42 to
# 2.62. The Metal2 landing at (0.48, 2.10) ends at y 2.245, 0.175 um below it,
# under M2.b (0.21 um), so the point is lost. The landing at (0.48, 1.68) ends at
# y 1.825, 0.595 um below the wire.
# Expected: A has 1 point (x 0.48; y 1.68) and fails.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO case_next_track
    CLASS CORE ;
    FOREIGN case_next_track 0 0 ;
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
            RECT 0.24 2.42 1.2 2.62 ;
    END
END case_next_track
END LIBRARY
