# bandgap.lef    Abstract of bandgap, written by kaldo generate from designs/ldo12.toml; not to be edited
VERSION 5.8 ; 
MACRO bandgap ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 315.3 BY 226.55 ;
    PIN VIN 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 189.49 220.67 189.79 222.82 ; 
        END 
    END VIN 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 157.05 0.18 158.25 0.78 ; 
        END 
    END VSS 
    PIN EN 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 211.89 220.67 212.19 222.82 ; 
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
                RECT 242.69 220.67 242.99 222.82 ; 
        END 
    END READY 
    OBS 
        LAYER Metal1 ;
            RECT 0 0 315.3 226.55 ; 
        LAYER Metal2 ;
            RECT 0 0 315.3 226.55 ; 
        LAYER Metal3 ;
            RECT 0 0 315.3 226.55 ; 
        LAYER Metal4 ;
            RECT 0 0 315.3 226.55 ; 
        LAYER Metal5 ;
            RECT 0 0 315.3 226.55 ; 
    END 
END bandgap 
END LIBRARY 

