# Cell of the LEF reader test, in the writer's form
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO opril_demo
    CLASS CORE ;
    FOREIGN opril_demo 0 0 ;
    ORIGIN 0 0 ;
    SIZE 0.96 BY 5.04 ;
    SYMMETRY X Y ;
    SITE opril_core ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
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
    OBS
        LAYER Metal2 ;
            RECT 0.1 1 0.3 1.2 ;
    END
END opril_demo
END LIBRARY
