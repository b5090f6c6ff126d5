VERSION 5.8 ; 
MACRO fgmos3 ; 
    CLASS BLOCK  ;
    FOREIGN fgmos3 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 33.940 BY 23.410 ;
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.750 20.880 32.375 21.480 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.940 23.000 5.560 23.260 ; 
        END 
    END VSS 
    PIN D 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 9.965 20.090 10.355 20.480 ; 
        END 
    END D 
    PIN R 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 21.645 14.330 22.035 14.720 ; 
        END 
    END R 
    PIN RSTB 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 11.840 16.430 21.460 16.690 ; 
        END 
    END RSTB 
    PIN IN1 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal4 ;
                RECT 0.000 3.220 0.400 3.520 ; 
        END 
    END IN1 
    PIN IN2 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal4 ;
                RECT 0.000 2.620 0.400 2.920 ; 
        END 
    END IN2 
    PIN IN3 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal4 ;
                RECT 0.000 2.020 0.400 2.320 ; 
        END 
    END IN3 
    OBS 
        LAYER Metal1 ;
            RECT 0.000 0.000 33.940 23.410 ; 
        LAYER Metal2 ;
            RECT 0.000 0.000 33.940 23.410 ; 
        LAYER Metal3 ;
            RECT 0.000 0.000 33.940 23.410 ; 
        LAYER Metal4 ;
            RECT 0.000 0.000 33.940 23.410 ; 
        LAYER Metal5 ;
            RECT 0.000 0.000 33.940 23.410 ; 
        LAYER TopMetal1 ;
            RECT 0.000 0.000 33.940 23.410 ; 
        LAYER TopMetal2 ;
            RECT 0.000 0.000 33.940 23.410 ; 
    END 
END fgmos3 
END LIBRARY 

