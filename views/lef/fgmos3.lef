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
            RECT 5.860 14.620 10.080 15.240 ; 
            RECT 7.600 14.560 8.340 15.300 ; 
            RECT 11.200 14.750 11.720 16.390 ; 
            RECT 11.090 14.560 11.830 15.300 ; 
            RECT 21.760 14.720 21.920 16.210 ; 
            RECT 5.700 15.330 5.860 20.880 ; 
            RECT 4.750 15.330 5.010 20.880 ; 
            RECT 10.080 15.330 10.240 20.090 ; 
        LAYER Metal2 ;
            RECT 0.000 0.000 33.940 23.410 ; 
        LAYER Metal3 ;
            RECT 0.000 0.000 33.940 23.410 ; 
        LAYER Metal4 ;
            RECT 6.495 3.760 7.295 4.560 ; 
            RECT 6.705 3.180 7.085 3.560 ; 
            RECT 10.525 3.760 11.325 4.560 ; 
            RECT 10.735 2.580 11.115 2.960 ; 
            RECT 14.555 3.760 15.355 4.560 ; 
            RECT 14.765 1.980 15.145 2.360 ; 
            RECT 18.585 3.760 19.385 4.560 ; 
            RECT 18.795 1.980 19.175 2.360 ; 
            RECT 22.615 3.760 23.415 4.560 ; 
            RECT 22.825 2.580 23.205 2.960 ; 
            RECT 26.645 3.760 27.445 4.560 ; 
            RECT 26.855 3.180 27.235 3.560 ; 
            RECT 0.400 3.220 27.235 3.520 ; 
            RECT 0.400 2.620 23.205 2.920 ; 
            RECT 0.400 2.020 19.175 2.320 ; 
            RECT 16.570 7.990 17.370 8.790 ; 
            RECT 31.675 11.165 32.475 11.965 ; 
        LAYER Metal5 ;
            RECT 0.000 0.000 33.940 23.410 ; 
        LAYER TopMetal1 ;
            RECT 0.000 0.000 33.940 23.410 ; 
        LAYER TopMetal2 ;
            RECT 0.000 0.000 33.940 23.410 ; 
    END 
END fgmos3 
END LIBRARY 

