VERSION 5.8 ; 
MACRO fgmos3 ; 
    CLASS BLOCK  ;
    FOREIGN fgmos3 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 42.860 BY 25.230 ;
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal2 ;
                RECT 19.090 24.830 19.390 25.230 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 16.360 24.900 37.850 25.200 ; 
        END 
    END VSS 
    PIN D 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 23.470 24.830 23.770 25.230 ; 
        END 
    END D 
    PIN R 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 37.480 17.990 37.880 18.290 ; 
        END 
    END R 
    PIN RSTB 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 29.630 24.830 29.930 25.230 ; 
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
    PIN IN3 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal4 ;
                RECT 0.000 1.590 0.400 1.890 ; 
        END 
    END IN3 
    OBS 
        LAYER Metal1 ;
            RECT 23.360 18.360 23.880 22.580 ; 
            RECT 19.320 17.830 23.540 18.450 ; 
            RECT 24.790 18.790 34.770 19.410 ; 
            RECT 21.060 17.770 21.800 18.510 ; 
            RECT 24.330 17.960 24.850 18.930 ; 
            RECT 24.220 17.770 24.960 18.510 ; 
            RECT 23.250 21.840 23.990 22.580 ; 
            RECT 29.410 18.730 30.150 19.470 ; 
            RECT 34.710 17.960 35.230 18.930 ; 
            RECT 34.600 17.770 35.340 18.510 ; 
            RECT 18.980 18.360 19.500 23.840 ; 
            RECT 18.870 23.140 19.610 23.880 ; 
            RECT 18.720 16.860 19.460 17.600 ; 
            RECT 17.720 16.900 36.490 17.560 ; 
            RECT 17.720 23.180 36.490 23.840 ; 
            RECT 17.720 17.200 18.380 23.540 ; 
            RECT 35.830 17.200 36.490 23.540 ; 
            RECT 16.360 15.540 37.850 15.840 ; 
            RECT 16.360 15.840 16.660 24.900 ; 
            RECT 37.550 15.840 37.850 24.900 ; 
        LAYER Metal2 ;
            RECT 18.690 12.645 19.490 13.445 ; 
            RECT 18.730 12.835 19.450 16.120 ; 
            RECT 21.030 17.740 21.830 18.540 ; 
            RECT 24.190 17.740 24.990 18.540 ; 
            RECT 21.220 17.780 24.800 18.500 ; 
            RECT 23.430 22.020 23.810 22.400 ; 
            RECT 29.590 18.910 29.970 19.290 ; 
            RECT 34.780 17.950 35.160 18.330 ; 
            RECT 23.470 22.060 23.770 24.830 ; 
            RECT 29.630 18.950 29.930 24.830 ; 
            RECT 34.820 17.990 37.480 18.290 ; 
            RECT 19.050 23.320 19.430 23.700 ; 
            RECT 19.090 23.360 19.390 24.830 ; 
            RECT 18.690 16.830 19.490 17.630 ; 
            RECT 18.730 15.300 19.450 17.590 ; 
        LAYER Metal3 ;
            RECT 0.000 0.000 42.860 25.230 ; 
        LAYER Metal4 ;
            RECT 18.690 12.645 19.490 13.445 ; 
            RECT 7.055 4.640 7.855 5.440 ; 
            RECT 7.265 3.750 7.645 4.130 ; 
            RECT 12.645 4.640 13.445 5.440 ; 
            RECT 12.855 2.650 13.235 3.030 ; 
            RECT 18.235 4.640 19.035 5.440 ; 
            RECT 18.445 1.550 18.825 1.930 ; 
            RECT 23.825 4.640 24.625 5.440 ; 
            RECT 24.035 1.550 24.415 1.930 ; 
            RECT 29.415 4.640 30.215 5.440 ; 
            RECT 29.625 2.650 30.005 3.030 ; 
            RECT 35.005 4.640 35.805 5.440 ; 
            RECT 35.215 3.750 35.595 4.130 ; 
            RECT 0.400 3.790 35.595 4.090 ; 
            RECT 0.400 2.690 35.595 2.990 ; 
            RECT 0.400 1.590 35.595 1.890 ; 
            RECT 0.000 4.130 42.860 4.850 ; 
            RECT 1.465 4.090 2.265 4.890 ; 
            RECT 40.595 4.090 41.395 4.890 ; 
            RECT 0.000 3.030 42.860 3.750 ; 
            RECT 1.465 2.990 2.265 3.790 ; 
            RECT 40.595 2.990 41.395 3.790 ; 
            RECT 0.000 1.930 42.860 2.650 ; 
            RECT 1.465 1.890 2.265 2.690 ; 
            RECT 40.595 1.890 41.395 2.690 ; 
            RECT 0.000 0.830 42.860 1.550 ; 
            RECT 1.465 0.790 2.265 1.590 ; 
            RECT 40.595 0.790 41.395 1.590 ; 
            RECT 21.030 8.730 21.830 9.530 ; 
        LAYER Metal5 ;
            RECT 0.000 0.000 42.860 25.230 ; 
        LAYER TopMetal1 ;
            RECT 0.000 0.000 42.860 25.230 ; 
        LAYER TopMetal2 ;
            RECT 0.000 0.000 42.860 25.230 ; 
    END 
END fgmos3 
END LIBRARY 

