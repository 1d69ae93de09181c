# Pin access case: a pin across the whole cell, on the grid lines at its sides
#
# The cell is two sites wide (0.96 um). Pin A is a Metal1 bar at y 1.60 to 1.76,
# from x 0 to 0.96, so track 4 (y 1.68) meets the grid lines x 0, 0.48 and 0.96.
# A landing on x 0 or x 0.96 lies half in the neighbour, so only x 0.48 counts.
# Its Metal1 landings end at y 1.535 and 1.825, clear of the rails.
# Expected: A has 1 point (x 0.48; y 1.68) and fails. Counting the sides would
# give 3.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO case_side_lines
    CLASS CORE ;
    FOREIGN case_side_lines 0 0 ;
    ORIGIN 0 0 ;
    SIZE 0.96 BY 5.04 ;
    SYMMETRY X Y ;
    SITE opril_core ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0 1.6 0.96 1.76 ;
        END
    END A
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal1 ;
                RECT 0 4.82 0.96 5.26 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 0.96 0.22 ;
        END
    END VSS
END case_side_lines
END LIBRARY
