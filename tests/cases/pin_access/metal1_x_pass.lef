# Pin access case: Metal1 of another net at exactly M1.b (0.18 um)
# from a Metal1 landing, in x
#
# Pin A is a Metal1 bar at x 0.40 to 0.56, y 1.60 to 2.18. The cell is three
# sites wide, so the inner Metal2 grid lines are x 0.48 and 0.96, and only x 0.48
# crosses pin A, on tracks 4 and 5 (y 1.68 and 2.10).
# A VDD column runs from the rail down to y 1.95, at x 0.765 to 0.925.
# At (0.48, 2.10) the Metal1 landing of 0.21 by 0.29 um is x 0.375 to 0.585, y
# 1.955 to 2.245, 0.18 um from the column, and the landing of 0.29 by 0.21 um is
# x 0.335 to 0.625, y 1.995 to 2.205, 0.14 um from it.
# The 0.21 by 0.29 landing clears it, so the point stays.
# At (0.48, 1.68) the 0.21 by 0.29 landing ends at x 0.585 and y 1.825, so the
# column is 0.18 um off in x and 0.125 um in y, 0.219 um away.
# Expected: A has 2 points (x 0.48; y 1.68 2.1).
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO case_metal1_x
    CLASS CORE ;
    FOREIGN case_metal1_x 0 0 ;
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
                RECT 0.765 1.95 0.925 5.26 ;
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
END case_metal1_x
END LIBRARY
