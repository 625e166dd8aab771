# bandgap.lef    Abstract of bandgap, written by kaldo generate from designs/ldo12.toml; not to be edited
VERSION 5.8 ; 
MACRO bandgap ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 312.82 BY 226.95 ;
    PIN VIN 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 194.39 221.07 194.69 223.22 ; 
        END 
    END VIN 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 155.81 0.18 157.01 0.78 ; 
        END 
    END VSS 
    PIN EN 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 227.99 221.07 228.29 223.22 ; 
        END 
    END EN 
    PIN DISABLE 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 288.19 221.07 288.49 223.22 ; 
        END 
    END DISABLE 
    PIN VREF 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 235.69 221.07 235.99 223.22 ; 
        END 
    END VREF 
    PIN MIRROR 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 198.59 221.07 198.89 223.22 ; 
        END 
    END MIRROR 
    PIN CASCODE 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 270.69 221.07 270.99 223.22 ; 
        END 
    END CASCODE 
    PIN BIAS 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 218.89 221.07 219.19 223.22 ; 
        END 
    END BIAS 
    PIN CASCODE_N 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 212.59 221.07 212.89 223.22 ; 
        END 
    END CASCODE_N 
    PIN READY 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 292.39 221.07 292.69 223.22 ; 
        END 
    END READY 
    OBS 
        LAYER Metal1 ;
            RECT 0 0 312.82 226.95 ; 
        LAYER Metal2 ;
            RECT 0 0 312.82 226.95 ; 
        LAYER Metal3 ;
            RECT 0 0 312.82 226.95 ; 
        LAYER Metal4 ;
            RECT 0 0 312.82 226.95 ; 
        LAYER Metal5 ;
            RECT 0 0 312.82 226.95 ; 
    END 
END bandgap 
END LIBRARY 

