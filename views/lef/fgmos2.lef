VERSION 5.8 ; 
MACRO fgmos2 ; 
    CLASS BLOCK  ;
    FOREIGN fgmos2 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 32.290 BY 24.870 ;
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal2 ;
                RECT 13.500 24.470 13.800 24.870 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 10.770 24.540 32.260 24.840 ; 
        END 
    END VSS 
    PIN D 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 17.880 24.470 18.180 24.870 ; 
        END 
    END D 
    PIN R 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 31.890 17.630 32.290 17.930 ; 
        END 
    END R 
    PIN RSTB 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 24.040 24.470 24.340 24.870 ; 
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
    OBS 
        LAYER Metal1 ;
            RECT 17.770 18.000 18.290 22.220 ; 
            RECT 13.730 17.470 17.950 18.090 ; 
            RECT 19.200 18.430 29.180 19.050 ; 
            RECT 15.470 17.410 16.210 18.150 ; 
            RECT 18.740 17.600 19.260 18.570 ; 
            RECT 18.630 17.410 19.370 18.150 ; 
            RECT 17.660 21.480 18.400 22.220 ; 
            RECT 23.820 18.370 24.560 19.110 ; 
            RECT 29.120 17.600 29.640 18.570 ; 
            RECT 29.010 17.410 29.750 18.150 ; 
            RECT 13.390 18.000 13.910 23.480 ; 
            RECT 13.280 22.780 14.020 23.520 ; 
            RECT 13.130 16.500 13.870 17.240 ; 
            RECT 12.130 16.540 30.900 17.200 ; 
            RECT 12.130 22.820 30.900 23.480 ; 
            RECT 12.130 16.840 12.790 23.180 ; 
            RECT 30.240 16.840 30.900 23.180 ; 
            RECT 10.770 15.180 32.260 15.480 ; 
            RECT 10.770 15.480 11.070 24.540 ; 
            RECT 31.960 15.480 32.260 24.540 ; 
        LAYER Metal2 ;
            RECT 13.100 12.645 13.900 13.445 ; 
            RECT 13.140 12.835 13.860 15.760 ; 
            RECT 15.440 17.380 16.240 18.180 ; 
            RECT 18.600 17.380 19.400 18.180 ; 
            RECT 15.630 17.420 19.210 18.140 ; 
            RECT 17.840 21.660 18.220 22.040 ; 
            RECT 24.000 18.550 24.380 18.930 ; 
            RECT 29.190 17.590 29.570 17.970 ; 
            RECT 17.880 21.700 18.180 24.470 ; 
            RECT 24.040 18.590 24.340 24.470 ; 
            RECT 29.230 17.630 31.890 17.930 ; 
            RECT 13.460 22.960 13.840 23.340 ; 
            RECT 13.500 23.000 13.800 24.470 ; 
            RECT 13.100 16.470 13.900 17.270 ; 
            RECT 13.140 14.940 13.860 17.230 ; 
        LAYER Metal3 ;
            RECT 0.000 0.000 32.290 24.870 ; 
        LAYER Metal4 ;
            RECT 13.100 12.645 13.900 13.445 ; 
            RECT 7.055 5.380 7.855 6.180 ; 
            RECT 7.265 4.250 7.645 4.630 ; 
            RECT 12.645 5.380 13.445 6.180 ; 
            RECT 12.855 3.700 13.235 4.080 ; 
            RECT 18.235 5.380 19.035 6.180 ; 
            RECT 18.445 3.700 18.825 4.080 ; 
            RECT 23.825 5.380 24.625 6.180 ; 
            RECT 24.035 4.250 24.415 4.630 ; 
            RECT 0.400 4.290 24.415 4.590 ; 
            RECT 0.400 3.740 18.825 4.040 ; 
            RECT 0.000 4.630 31.890 5.350 ; 
            RECT 1.465 4.590 2.265 5.390 ; 
            RECT 29.415 4.590 30.215 5.390 ; 
            RECT 15.440 9.470 16.240 10.270 ; 
        LAYER Metal5 ;
            RECT 0.000 0.000 32.290 24.870 ; 
        LAYER TopMetal1 ;
            RECT 0.000 0.000 32.290 24.870 ; 
        LAYER TopMetal2 ;
            RECT 0.000 0.000 32.290 24.870 ; 
    END 
END fgmos2 
END LIBRARY 

