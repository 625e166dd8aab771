# bandgap.lef    Abstract of bandgap, written by kaldo generate from designs/ldo12.toml; not to be edited
VERSION 5.8 ; 
MACRO bandgap ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 317.62 BY 227.25 ;
    PIN VIN 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 190.19 221.37 190.49 223.52 ; 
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
                RECT 225.89 221.37 226.19 223.52 ; 
        END 
    END EN 
    PIN VREF 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 120.19 221.37 120.49 223.52 ; 
        END 
    END VREF 
    PIN IBIAS_AMPLIFIER 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 161.49 221.37 161.79 223.52 ; 
        END 
    END IBIAS_AMPLIFIER 
    PIN IBIAS_PATHS 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 172.69 221.37 172.99 223.52 ; 
        END 
    END IBIAS_PATHS 
    PIN READY 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 269.29 221.37 269.59 223.52 ; 
        END 
    END READY 
    OBS 
        LAYER Metal1 ;
            RECT 0 0 317.62 227.25 ; 
        LAYER Metal2 ;
            RECT 0 0 317.62 227.25 ; 
        LAYER Metal3 ;
            RECT 0 0 317.62 227.25 ; 
        LAYER Metal4 ;
            RECT 0 0 317.62 227.25 ; 
        LAYER Metal5 ;
            RECT 0 0 317.62 227.25 ; 
    END 
END bandgap 
END LIBRARY 

