# bandgap.lef    Abstract of bandgap, written by kaldo generate from designs/ldo12.toml; not to be edited
VERSION 5.8 ; 
MACRO bandgap ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 280.16 BY 230.28 ;
    PIN VIN 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 179.69 224.4 179.99 226.55 ; 
        END 
    END VIN 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 139.48 0.18 140.68 0.78 ; 
        END 
    END VSS 
    PIN EN 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 193.69 224.4 193.99 226.55 ; 
        END 
    END EN 
    PIN VREF 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 115.99 224.4 116.29 226.55 ; 
        END 
    END VREF 
    PIN IBIAS_AMPLIFIER 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 137.69 224.4 137.99 226.55 ; 
        END 
    END IBIAS_AMPLIFIER 
    PIN IBIAS_PATHS 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 150.29 224.4 150.59 226.55 ; 
        END 
    END IBIAS_PATHS 
    PIN READY 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 218.89 224.4 219.19 226.55 ; 
        END 
    END READY 
    OBS 
        LAYER Metal1 ;
            RECT 0 0 280.16 230.28 ; 
        LAYER Metal2 ;
            RECT 0 0 280.16 230.28 ; 
        LAYER Metal3 ;
            RECT 0 0 280.16 230.28 ; 
        LAYER Metal4 ;
            RECT 0 0 280.16 230.28 ; 
        LAYER Metal5 ;
            RECT 0 0 280.16 230.28 ; 
    END 
END bandgap 
END LIBRARY 

