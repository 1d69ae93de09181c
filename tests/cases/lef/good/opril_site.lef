# Site of the LEF reader test, in the writer's form
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE opril_core
    CLASS CORE ;
    SYMMETRY Y ;
    SIZE 0.48 BY 5.04 ;
END opril_core
END LIBRARY
