VERSION 5.8 ; 
MACRO hvdevices ; 
    CLASS BLOCK  ;
    FOREIGN hvdevices 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 10.890 BY 2.520 ;
    PIN NS 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.600 0.000 3.420 0.300 ; 
        END 
    END NS 
    PIN ND 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.430 0.890 2.590 1.510 ; 
        END 
    END ND 
    PIN NG 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.965 1.900 3.055 2.160 ; 
        END 
    END NG 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.150 0.890 0.410 1.510 ; 
        END 
    END VSS 
    PIN PS 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 7.180 0.000 8.900 0.300 ; 
        END 
    END PS 
    PIN PD 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 7.960 0.890 8.120 1.510 ; 
        END 
    END PD 
    PIN PG 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 7.520 1.900 8.560 2.160 ; 
        END 
    END PG 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 9.890 0.890 10.150 1.510 ; 
        END 
    END VDD 
    OBS 
        LAYER Metal1 ;
            RECT 1.600 0.300 1.760 1.510 ; 
            RECT 3.260 0.300 3.420 1.510 ; 
            RECT 7.180 0.300 7.340 1.510 ; 
            RECT 8.740 0.300 8.900 1.510 ; 
    END 
END hvdevices 
END LIBRARY 

