# bgr_core.lef    Abstract of bgr_core, written by kaldo generate from designs/ldo12.toml; not to be edited
VERSION 5.8 ; 
MACRO bgr_core ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 97.36 BY 199.38 ;
    PIN A 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal4 ;
                RECT 12.665 143.98 12.965 146.88 ; 
        END 
    END A 
    PIN B 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 15.68 146.73 31.93 147.03 ; 
        END 
    END B 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 48.08 0.18 49.28 0.78 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 0 0 97.36 199.38 ; 
        LAYER Metal2 ;
            RECT 0 0 97.36 199.38 ; 
        LAYER Metal3 ;
            RECT 0 0 97.36 199.38 ; 
        LAYER Metal4 ;
            RECT 0 0 97.36 199.38 ; 
    END 
END bgr_core 
END LIBRARY 

