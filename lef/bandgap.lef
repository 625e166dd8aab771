# bandgap.lef    Abstract of bandgap, written by kaldo generate from designs/ldo12.toml; not to be edited
VERSION 5.8 ; 
MACRO bandgap ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 280.16 BY 239.91 ;
    PIN VIN 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 179.69 234.03 179.99 236.18 ; 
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
                RECT 150.99 234.03 151.29 236.18 ; 
        END 
    END EN 
    PIN VREF 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 115.99 234.03 116.29 236.18 ; 
        END 
    END VREF 
    PIN IBIAS_AMPLIFIER 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 141.19 234.03 141.49 236.18 ; 
        END 
    END IBIAS_AMPLIFIER 
    PIN IBIAS_PATHS 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 152.39 234.03 152.69 236.18 ; 
        END 
    END IBIAS_PATHS 
    PIN READY 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 202.09 234.03 202.39 236.18 ; 
        END 
    END READY 
    OBS 
        LAYER Metal1 ;
            RECT 0 0 280.16 239.91 ; 
        LAYER Metal2 ;
            RECT 0 0 280.16 239.91 ; 
        LAYER Metal3 ;
            RECT 0 0 280.16 239.91 ; 
        LAYER Metal4 ;
            RECT 0 0 280.16 239.91 ; 
        LAYER Metal5 ;
            RECT 0 0 280.16 239.91 ; 
    END 
END bandgap 
END LIBRARY 

