# bandgap.lef    Abstract of bandgap, written by kaldo generate from designs/ldo12.toml; not to be edited
VERSION 5.8 ; 
MACRO bandgap ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 627.24 BY 327.31 ;
    PIN VIN 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 281.93 323.38 282.23 325.53 ; 
        END 
    END VIN 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 313.02 0.18 314.22 0.78 ; 
        END 
    END VSS 
    PIN EN 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 247.63 323.38 247.93 325.53 ; 
        END 
    END EN 
    PIN DISABLE 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 386.93 323.38 387.23 325.53 ; 
        END 
    END DISABLE 
    PIN VREF 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 13.83 323.38 14.13 325.53 ; 
        END 
    END VREF 
    PIN MIRROR 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 291.73 323.38 292.03 325.53 ; 
        END 
    END MIRROR 
    PIN CASCODE 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 64.23 323.38 64.53 325.53 ; 
        END 
    END CASCODE 
    PIN BIAS 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 268.63 323.38 268.93 325.53 ; 
        END 
    END BIAS 
    PIN CASCODE_N 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 312.03 323.38 312.33 325.53 ; 
        END 
    END CASCODE_N 
    PIN READY 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 292.43 323.38 292.73 325.53 ; 
        END 
    END READY 
    OBS 
        LAYER Metal1 ;
            RECT 0 0 627.24 327.31 ; 
        LAYER Metal2 ;
            RECT 0 0 627.24 327.31 ; 
        LAYER Metal3 ;
            RECT 0 0 627.24 327.31 ; 
        LAYER Metal4 ;
            RECT 0 0 627.24 327.31 ; 
        LAYER Metal5 ;
            RECT 0 0 627.24 327.31 ; 
    END 
END bandgap 
END LIBRARY 

