VERSION 5.8 ; 
MACRO cap_array ; 
    CLASS BLOCK  ;
    FOREIGN cap_array 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 45.780 BY 14.340 ;
    PIN IN1 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal4 ;
                RECT 0.000 3.770 0.400 4.070 ; 
        END 
    END IN1 
    PIN IN2 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal4 ;
                RECT 0.000 2.670 0.400 2.970 ; 
        END 
    END IN2 
    PIN IN3 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal4 ;
                RECT 0.000 1.570 0.400 1.870 ; 
        END 
    END IN3 
    PIN COM 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 22.740 13.940 23.040 14.340 ; 
        END 
    END COM 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal5 ;
                RECT 0.000 10.810 0.400 14.010 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.030 14.010 45.750 14.310 ; 
                RECT 0.030 0.030 45.750 0.330 ; 
                RECT 0.030 0.330 0.330 14.010 ; 
                RECT 45.450 0.330 45.750 14.010 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
        LAYER Metal3 ;
            RECT 6.770 4.620 7.570 5.420 ; 
            RECT 6.770 1.320 7.570 2.120 ; 
            RECT 6.810 1.510 7.530 5.230 ; 
            RECT 12.010 4.620 12.810 5.420 ; 
            RECT 12.010 2.420 12.810 3.220 ; 
            RECT 12.050 2.610 12.770 5.230 ; 
            RECT 17.250 4.620 18.050 5.420 ; 
            RECT 17.250 1.320 18.050 2.120 ; 
            RECT 17.290 1.510 18.010 5.230 ; 
            RECT 22.490 4.620 23.290 5.420 ; 
            RECT 22.490 3.520 23.290 4.320 ; 
            RECT 22.530 3.710 23.250 5.230 ; 
            RECT 27.730 4.620 28.530 5.420 ; 
            RECT 27.730 1.320 28.530 2.120 ; 
            RECT 27.770 1.510 28.490 5.230 ; 
            RECT 32.970 4.620 33.770 5.420 ; 
            RECT 32.970 2.420 33.770 3.220 ; 
            RECT 33.010 2.610 33.730 5.230 ; 
            RECT 38.210 4.620 39.010 5.420 ; 
            RECT 38.210 1.320 39.010 2.120 ; 
            RECT 38.250 1.510 38.970 5.230 ; 
            RECT 22.700 8.390 23.080 8.770 ; 
            RECT 22.740 8.580 23.040 13.940 ; 
        LAYER Metal4 ;
            RECT 6.770 4.620 7.570 5.420 ; 
            RECT 6.980 1.530 7.360 1.910 ; 
            RECT 12.010 4.620 12.810 5.420 ; 
            RECT 12.220 2.630 12.600 3.010 ; 
            RECT 17.250 4.620 18.050 5.420 ; 
            RECT 17.460 1.530 17.840 1.910 ; 
            RECT 22.490 4.620 23.290 5.420 ; 
            RECT 22.700 3.730 23.080 4.110 ; 
            RECT 27.730 4.620 28.530 5.420 ; 
            RECT 27.940 1.530 28.320 1.910 ; 
            RECT 32.970 4.620 33.770 5.420 ; 
            RECT 33.180 2.630 33.560 3.010 ; 
            RECT 38.210 4.620 39.010 5.420 ; 
            RECT 38.420 1.530 38.800 1.910 ; 
            RECT 0.400 3.770 38.800 4.070 ; 
            RECT 0.400 2.670 38.800 2.970 ; 
            RECT 0.400 1.570 38.800 1.870 ; 
            RECT 0.120 4.110 45.660 4.830 ; 
            RECT 1.530 4.070 2.330 4.870 ; 
            RECT 43.450 4.070 44.250 4.870 ; 
            RECT 0.120 3.010 45.660 3.730 ; 
            RECT 1.530 2.970 2.330 3.770 ; 
            RECT 43.450 2.970 44.250 3.770 ; 
            RECT 0.120 1.910 45.660 2.630 ; 
            RECT 1.530 1.870 2.330 2.670 ; 
            RECT 43.450 1.870 44.250 2.670 ; 
            RECT 0.120 0.810 45.660 1.530 ; 
            RECT 1.530 0.770 2.330 1.570 ; 
            RECT 43.450 0.770 44.250 1.570 ; 
            RECT 22.490 8.180 23.290 8.980 ; 
        LAYER Metal5 ;
            RECT 0.400 10.810 45.450 14.010 ; 
            RECT 6.650 4.500 7.690 5.540 ; 
            RECT 11.890 4.500 12.930 5.540 ; 
            RECT 17.130 4.500 18.170 5.540 ; 
            RECT 22.370 4.500 23.410 5.540 ; 
            RECT 27.610 4.500 28.650 5.540 ; 
            RECT 32.850 4.500 33.890 5.540 ; 
            RECT 38.090 4.500 39.130 5.540 ; 
            RECT 4.340 5.360 41.440 8.980 ; 
            RECT 0.330 0.330 45.450 4.470 ; 
            RECT 0.330 0.330 3.530 10.810 ; 
            RECT 42.250 0.330 45.450 14.010 ; 
        LAYER TopMetal1 ;
            RECT 0.000 0.000 45.780 14.340 ; 
        LAYER TopMetal2 ;
            RECT 0.000 0.000 45.780 14.340 ; 
    END 
END cap_array 
END LIBRARY 

