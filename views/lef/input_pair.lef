VERSION 5.8 ; 
MACRO input_pair ; 
    CLASS BLOCK  ;
    FOREIGN input_pair 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 16.540 BY 6.280 ;
    PIN DA 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 16.140 5.020 16.540 5.320 ; 
        END 
    END DA 
    PIN DB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 16.140 0.960 16.540 1.260 ; 
        END 
    END DB 
    PIN S 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 16.140 0.370 16.540 0.670 ; 
                RECT 16.140 5.610 16.540 5.910 ; 
        END 
    END S 
    PIN GA 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal4 ;
                RECT 0.000 4.320 0.400 4.620 ; 
        END 
    END GA 
    PIN GB 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal4 ;
                RECT 0.000 1.660 0.400 1.960 ; 
        END 
    END GB 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.030 5.950 16.510 6.250 ; 
                RECT 0.030 0.030 16.510 0.330 ; 
                RECT 0.030 0.330 0.330 5.950 ; 
                RECT 16.210 0.330 16.510 5.950 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 2.490 2.110 3.010 4.170 ; 
            RECT 3.870 2.110 4.390 4.170 ; 
            RECT 5.250 2.110 5.770 4.170 ; 
            RECT 6.630 2.110 7.150 4.170 ; 
            RECT 8.010 2.110 8.530 4.170 ; 
            RECT 9.390 2.110 9.910 4.170 ; 
            RECT 10.770 2.110 11.290 4.170 ; 
            RECT 12.150 2.110 12.670 4.170 ; 
            RECT 13.530 2.110 14.050 4.170 ; 
            RECT 1.110 2.110 1.630 4.780 ; 
            RECT 1.110 4.160 2.550 4.780 ; 
            RECT 14.910 2.110 15.430 4.780 ; 
            RECT 13.990 4.160 15.430 4.780 ; 
            RECT 2.950 4.160 13.590 4.780 ; 
            RECT 2.950 1.500 13.590 2.120 ; 
            RECT 1.000 2.770 1.740 3.510 ; 
            RECT 2.380 2.770 3.120 3.510 ; 
            RECT 3.760 2.770 4.500 3.510 ; 
            RECT 5.140 2.770 5.880 3.510 ; 
            RECT 6.520 2.770 7.260 3.510 ; 
            RECT 7.900 2.770 8.640 3.510 ; 
            RECT 9.280 2.770 10.020 3.510 ; 
            RECT 10.660 2.770 11.400 3.510 ; 
            RECT 12.040 2.770 12.780 3.510 ; 
            RECT 13.420 2.770 14.160 3.510 ; 
            RECT 14.800 2.770 15.540 3.510 ; 
            RECT 3.070 4.100 3.810 4.840 ; 
            RECT 3.070 1.440 3.810 2.180 ; 
        LAYER Metal2 ;
            RECT 0.000 0.000 16.540 6.280 ; 
        LAYER Metal3 ;
            RECT 1.180 5.570 1.560 5.950 ; 
            RECT 1.180 0.330 1.560 0.710 ; 
            RECT 2.560 5.570 2.940 5.950 ; 
            RECT 2.560 0.330 2.940 0.710 ; 
            RECT 3.940 4.980 4.320 5.360 ; 
            RECT 5.320 5.570 5.700 5.950 ; 
            RECT 5.320 0.330 5.700 0.710 ; 
            RECT 6.700 0.920 7.080 1.300 ; 
            RECT 8.080 5.570 8.460 5.950 ; 
            RECT 8.080 0.330 8.460 0.710 ; 
            RECT 9.460 0.920 9.840 1.300 ; 
            RECT 10.840 5.570 11.220 5.950 ; 
            RECT 10.840 0.330 11.220 0.710 ; 
            RECT 12.220 4.980 12.600 5.360 ; 
            RECT 13.600 5.570 13.980 5.950 ; 
            RECT 13.600 0.330 13.980 0.710 ; 
            RECT 14.980 5.570 15.360 5.950 ; 
            RECT 14.980 0.330 15.360 0.710 ; 
            RECT 3.040 4.070 3.840 4.870 ; 
            RECT 3.040 1.410 3.840 2.210 ; 
            RECT 3.980 5.020 16.140 5.320 ; 
            RECT 3.980 0.960 16.140 1.260 ; 
            RECT 1.220 0.370 16.140 0.670 ; 
            RECT 1.220 5.610 16.140 5.910 ; 
        LAYER Metal4 ;
            RECT 3.250 4.280 3.630 4.660 ; 
            RECT 3.250 1.620 3.630 2.000 ; 
            RECT 0.400 4.320 3.590 4.620 ; 
            RECT 0.400 1.660 3.590 1.960 ; 
    END 
END input_pair 
END LIBRARY 

