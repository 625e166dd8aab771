VERSION 5.8 ; 
MACRO bgr_core ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 86.36 BY 86.43 ;
    PIN A 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal4 ;
                RECT 43.03 40.89 43.33 45.19 ; 
        END 
    END A 
    PIN B 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 4.83 44.34 43.83 44.64 ; 
        END 
    END B 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 42.58 0.18 43.78 0.78 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 0 0 86.36 86.43 ; 
        LAYER Metal2 ;
            RECT 0 0 86.36 86.43 ; 
        LAYER Metal3 ;
            RECT 0 0 86.36 86.43 ; 
        LAYER Metal4 ;
            RECT 0 0 86.36 86.43 ; 
    END 
END bgr_core 
END LIBRARY 

