VERSION 5.8 ; 
MACRO bgr_core ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 92.66 BY 86.43 ;
    PIN A 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal4 ;
                RECT 46.18 40.89 46.48 45.19 ; 
        END 
    END A 
    PIN B 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 5.03 44.34 47.03 44.64 ; 
        END 
    END B 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 45.73 0.18 46.93 0.78 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 0 0 92.66 86.43 ; 
        LAYER Metal2 ;
            RECT 0 0 92.66 86.43 ; 
        LAYER Metal3 ;
            RECT 0 0 92.66 86.43 ; 
        LAYER Metal4 ;
            RECT 0 0 92.66 86.43 ; 
    END 
END bgr_core 
END LIBRARY 

