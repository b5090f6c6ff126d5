VERSION 5.8 ; 
MACRO fgmos3 ; 
    CLASS BLOCK  ;
    FOREIGN fgmos3 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 42.860 BY 24.870 ;
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal2 ;
                RECT 19.090 24.470 19.390 24.870 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 16.360 24.540 37.850 24.840 ; 
        END 
    END VSS 
    PIN D 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 23.470 24.470 23.770 24.870 ; 
        END 
    END D 
    PIN R 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 37.480 17.630 37.880 17.930 ; 
        END 
    END R 
    PIN RSTB 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 29.630 24.470 29.930 24.870 ; 
        END 
    END RSTB 
    PIN IN1 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal4 ;
                RECT 0.000 4.290 0.400 4.590 ; 
        END 
    END IN1 
    PIN IN2 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal4 ;
                RECT 0.000 3.740 0.400 4.040 ; 
        END 
    END IN2 
    PIN IN3 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal4 ;
                RECT 0.000 3.190 0.400 3.490 ; 
        END 
    END IN3 
    OBS 
        LAYER Metal1 ;
            RECT 23.360 18.000 23.880 22.220 ; 
            RECT 19.320 17.470 23.540 18.090 ; 
            RECT 24.790 18.430 34.770 19.050 ; 
            RECT 21.060 17.410 21.800 18.150 ; 
            RECT 24.330 17.600 24.850 18.570 ; 
            RECT 24.220 17.410 24.960 18.150 ; 
            RECT 23.250 21.480 23.990 22.220 ; 
            RECT 29.410 18.370 30.150 19.110 ; 
            RECT 34.710 17.600 35.230 18.570 ; 
            RECT 34.600 17.410 35.340 18.150 ; 
            RECT 18.980 18.000 19.500 23.480 ; 
            RECT 18.870 22.780 19.610 23.520 ; 
            RECT 18.720 16.500 19.460 17.240 ; 
            RECT 17.720 16.540 36.490 17.200 ; 
            RECT 17.720 22.820 36.490 23.480 ; 
            RECT 17.720 16.840 18.380 23.180 ; 
            RECT 35.830 16.840 36.490 23.180 ; 
            RECT 16.360 15.180 37.850 15.480 ; 
            RECT 16.360 15.480 16.660 24.540 ; 
            RECT 37.550 15.480 37.850 24.540 ; 
        LAYER Metal2 ;
            RECT 18.690 12.645 19.490 13.445 ; 
            RECT 18.730 12.835 19.450 15.760 ; 
            RECT 21.030 17.380 21.830 18.180 ; 
            RECT 24.190 17.380 24.990 18.180 ; 
            RECT 21.220 17.420 24.800 18.140 ; 
            RECT 23.430 21.660 23.810 22.040 ; 
            RECT 29.590 18.550 29.970 18.930 ; 
            RECT 34.780 17.590 35.160 17.970 ; 
            RECT 23.470 21.700 23.770 24.470 ; 
            RECT 29.630 18.590 29.930 24.470 ; 
            RECT 34.820 17.630 37.480 17.930 ; 
            RECT 19.050 22.960 19.430 23.340 ; 
            RECT 19.090 23.000 19.390 24.470 ; 
            RECT 18.690 16.470 19.490 17.270 ; 
            RECT 18.730 14.940 19.450 17.230 ; 
        LAYER Metal3 ;
            RECT 0.000 0.000 42.860 24.870 ; 
        LAYER Metal4 ;
            RECT 18.690 12.645 19.490 13.445 ; 
            RECT 7.055 5.380 7.855 6.180 ; 
            RECT 7.265 4.250 7.645 4.630 ; 
            RECT 12.645 5.380 13.445 6.180 ; 
            RECT 12.855 3.700 13.235 4.080 ; 
            RECT 18.235 5.380 19.035 6.180 ; 
            RECT 18.445 3.150 18.825 3.530 ; 
            RECT 23.825 5.380 24.625 6.180 ; 
            RECT 24.035 3.150 24.415 3.530 ; 
            RECT 29.415 5.380 30.215 6.180 ; 
            RECT 29.625 3.700 30.005 4.080 ; 
            RECT 35.005 5.380 35.805 6.180 ; 
            RECT 35.215 4.250 35.595 4.630 ; 
            RECT 0.400 4.290 35.595 4.590 ; 
            RECT 0.400 3.740 30.005 4.040 ; 
            RECT 0.400 3.190 24.415 3.490 ; 
            RECT 0.000 4.630 42.860 5.350 ; 
            RECT 1.465 4.590 2.265 5.390 ; 
            RECT 40.595 4.590 41.395 5.390 ; 
            RECT 21.030 9.470 21.830 10.270 ; 
        LAYER Metal5 ;
            RECT 0.000 0.000 42.860 24.870 ; 
        LAYER TopMetal1 ;
            RECT 0.000 0.000 42.860 24.870 ; 
        LAYER TopMetal2 ;
            RECT 0.000 0.000 42.860 24.870 ; 
    END 
END fgmos3 
END LIBRARY 

