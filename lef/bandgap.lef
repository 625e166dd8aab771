# bandgap.lef    Abstract of bandgap, written by kaldo generate from designs/ldo12.toml; not to be edited
VERSION 5.8 ; 
MACRO bandgap ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 317.62 BY 226.55 ;
    PIN VIN 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 190.19 220.67 190.49 222.82 ; 
        END 
    END VIN 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 158.21 0.18 159.41 0.78 ; 
        END 
    END VSS 
    PIN EN 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 230.09 220.67 230.39 222.82 ; 
        END 
    END EN 
    PIN VREF 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 120.19 220.67 120.49 222.82 ; 
        END 
    END VREF 
    PIN IBIAS_AMPLIFIER 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 161.49 220.67 161.79 222.82 ; 
        END 
    END IBIAS_AMPLIFIER 
    PIN IBIAS_PATHS 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 172.69 220.67 172.99 222.82 ; 
        END 
    END IBIAS_PATHS 
    PIN READY 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 269.29 220.67 269.59 222.82 ; 
        END 
    END READY 
    OBS 
        LAYER Metal1 ;
            RECT 0 0 317.62 226.55 ; 
        LAYER Metal2 ;
            RECT 0 0 317.62 226.55 ; 
        LAYER Metal3 ;
            RECT 0 0 317.62 226.55 ; 
        LAYER Metal4 ;
            RECT 0 0 317.62 226.55 ; 
        LAYER Metal5 ;
            RECT 0 0 317.62 226.55 ; 
    END 
END bandgap 
END LIBRARY 

