VERSION 5.8 ; 
MACRO fgmos2 ; 
    CLASS BLOCK  ;
    FOREIGN fgmos2 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 32.290 BY 25.230 ;
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal2 ;
                RECT 13.500 24.830 13.800 25.230 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 10.770 24.900 32.260 25.200 ; 
        END 
    END VSS 
    PIN D 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 17.880 24.830 18.180 25.230 ; 
        END 
    END D 
    PIN R 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 31.890 17.990 32.290 18.290 ; 
        END 
    END R 
    PIN RSTB 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 24.040 24.830 24.340 25.230 ; 
        END 
    END RSTB 
    PIN IN1 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal4 ;
                RECT 0.000 3.790 0.400 4.090 ; 
        END 
    END IN1 
    PIN IN2 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal4 ;
                RECT 0.000 2.690 0.400 2.990 ; 
        END 
    END IN2 
    OBS 
        LAYER Metal1 ;
            RECT 17.770 18.360 18.290 22.580 ; 
            RECT 13.730 17.830 17.950 18.450 ; 
            RECT 19.200 18.790 29.180 19.410 ; 
            RECT 15.470 17.770 16.210 18.510 ; 
            RECT 18.740 17.960 19.260 18.930 ; 
            RECT 18.630 17.770 19.370 18.510 ; 
            RECT 17.660 21.840 18.400 22.580 ; 
            RECT 23.820 18.730 24.560 19.470 ; 
            RECT 29.120 17.960 29.640 18.930 ; 
            RECT 29.010 17.770 29.750 18.510 ; 
            RECT 13.390 18.360 13.910 23.840 ; 
            RECT 13.280 23.140 14.020 23.880 ; 
            RECT 13.130 16.860 13.870 17.600 ; 
            RECT 12.130 16.900 30.900 17.560 ; 
            RECT 12.130 23.180 30.900 23.840 ; 
            RECT 12.130 17.200 12.790 23.540 ; 
            RECT 30.240 17.200 30.900 23.540 ; 
            RECT 10.770 15.540 32.260 15.840 ; 
            RECT 10.770 15.840 11.070 24.900 ; 
            RECT 31.960 15.840 32.260 24.900 ; 
        LAYER Metal2 ;
            RECT 13.100 12.645 13.900 13.445 ; 
            RECT 13.140 12.835 13.860 16.120 ; 
            RECT 15.440 17.740 16.240 18.540 ; 
            RECT 18.600 17.740 19.400 18.540 ; 
            RECT 15.630 17.780 19.210 18.500 ; 
            RECT 17.840 22.020 18.220 22.400 ; 
            RECT 24.000 18.910 24.380 19.290 ; 
            RECT 29.190 17.950 29.570 18.330 ; 
            RECT 17.880 22.060 18.180 24.830 ; 
            RECT 24.040 18.950 24.340 24.830 ; 
            RECT 29.230 17.990 31.890 18.290 ; 
            RECT 13.460 23.320 13.840 23.700 ; 
            RECT 13.500 23.360 13.800 24.830 ; 
            RECT 13.100 16.830 13.900 17.630 ; 
            RECT 13.140 15.300 13.860 17.590 ; 
        LAYER Metal3 ;
            RECT 0.000 0.000 32.290 25.230 ; 
        LAYER Metal4 ;
            RECT 13.100 12.645 13.900 13.445 ; 
            RECT 7.055 4.640 7.855 5.440 ; 
            RECT 7.265 3.750 7.645 4.130 ; 
            RECT 12.645 4.640 13.445 5.440 ; 
            RECT 12.855 2.650 13.235 3.030 ; 
            RECT 18.235 4.640 19.035 5.440 ; 
            RECT 18.445 2.650 18.825 3.030 ; 
            RECT 23.825 4.640 24.625 5.440 ; 
            RECT 24.035 3.750 24.415 4.130 ; 
            RECT 0.400 3.790 24.415 4.090 ; 
            RECT 0.400 2.690 24.415 2.990 ; 
            RECT 0.000 4.130 31.890 4.850 ; 
            RECT 1.465 4.090 2.265 4.890 ; 
            RECT 29.415 4.090 30.215 4.890 ; 
            RECT 0.000 3.030 31.890 3.750 ; 
            RECT 1.465 2.990 2.265 3.790 ; 
            RECT 29.415 2.990 30.215 3.790 ; 
            RECT 0.000 1.930 31.890 2.650 ; 
            RECT 1.465 1.890 2.265 2.690 ; 
            RECT 29.415 1.890 30.215 2.690 ; 
            RECT 15.440 8.730 16.240 9.530 ; 
        LAYER Metal5 ;
            RECT 0.000 0.000 32.290 25.230 ; 
        LAYER TopMetal1 ;
            RECT 0.000 0.000 32.290 25.230 ; 
        LAYER TopMetal2 ;
            RECT 0.000 0.000 32.290 25.230 ; 
    END 
END fgmos2 
END LIBRARY 

