VERSION 5.8 ; 
MACRO bgr_core ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 46.7 BY 124.83 ;
    PIN A 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal4 ;
                RECT 23.2 37.33 23.5 40.93 ; 
        END 
    END A 
    PIN B 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 4.87 40.08 13.2 40.38 ; 
        END 
    END B 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 22.75 0.18 23.95 0.78 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 0 0 46.7 124.83 ; 
        LAYER Metal2 ;
            RECT 0 0 46.7 124.83 ; 
        LAYER Metal3 ;
            RECT 0 0 46.7 124.83 ; 
        LAYER Metal4 ;
            RECT 0 0 46.7 124.83 ; 
    END 
END bgr_core 
END LIBRARY 

