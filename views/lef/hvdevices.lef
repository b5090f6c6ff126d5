VERSION 5.8 ; 
MACRO hvdevices ; 
    CLASS BLOCK  ;
    FOREIGN hvdevices 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 12.090 BY 6.790 ;
    PIN NS 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 2.770 0.000 3.070 0.400 ; 
        END 
    END NS 
    PIN ND 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 1.640 0.400 1.940 ; 
        END 
    END ND 
    PIN NG 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 2.050 3.310 2.350 3.710 ; 
        END 
    END NG 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.030 3.380 4.370 3.680 ; 
        END 
    END VSS 
    PIN PS 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 7.580 0.000 7.880 0.400 ; 
        END 
    END PS 
    PIN PD 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 11.690 3.180 12.090 3.480 ; 
        END 
    END PD 
    PIN PG 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 8.250 6.390 8.550 6.790 ; 
        END 
    END PG 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal2 ;
                RECT 6.510 6.390 6.810 6.790 ; 
        END 
    END VDD 
    OBS 
        LAYER Metal1 ;
            RECT 4.070 1.555 5.040 2.155 ; 
            RECT 1.940 1.300 2.460 2.280 ; 
            RECT 1.475 2.310 2.925 2.930 ; 
            RECT 2.770 0.710 3.290 2.280 ; 
            RECT 1.110 0.710 1.630 2.280 ; 
            RECT 1.110 0.410 3.290 1.070 ; 
            RECT 2.550 0.370 3.290 1.110 ; 
            RECT 1.830 1.420 2.570 2.160 ; 
            RECT 1.830 2.250 2.570 2.990 ; 
            RECT 0.030 0.030 4.370 0.330 ; 
            RECT 4.070 0.330 4.370 3.380 ; 
            RECT 0.030 0.330 0.330 3.380 ; 
            RECT 8.140 2.840 8.660 3.820 ; 
            RECT 7.700 3.850 9.100 4.470 ; 
            RECT 7.360 2.250 7.880 3.820 ; 
            RECT 8.920 2.250 9.440 3.820 ; 
            RECT 7.360 1.950 9.440 2.610 ; 
            RECT 7.360 1.910 8.100 2.650 ; 
            RECT 8.030 2.960 8.770 3.700 ; 
            RECT 8.030 3.790 8.770 4.530 ; 
            RECT 6.290 4.700 7.030 5.440 ; 
            RECT 6.100 1.390 10.700 2.050 ; 
            RECT 6.100 4.740 10.700 5.400 ; 
            RECT 6.100 1.690 6.760 5.100 ; 
            RECT 10.040 1.690 10.700 5.100 ; 
            RECT 4.740 0.030 12.060 0.330 ; 
            RECT 4.740 6.460 12.060 6.760 ; 
            RECT 4.740 0.330 5.040 6.460 ; 
            RECT 11.760 0.330 12.060 6.460 ; 
        LAYER Metal2 ;
            RECT 2.730 0.550 3.110 0.930 ; 
            RECT 2.010 1.600 2.390 1.980 ; 
            RECT 2.010 2.430 2.390 2.810 ; 
            RECT 2.770 0.400 3.070 0.890 ; 
            RECT 0.400 1.640 2.350 1.940 ; 
            RECT 2.050 2.470 2.350 3.310 ; 
            RECT 7.540 2.090 7.920 2.470 ; 
            RECT 8.210 3.140 8.590 3.520 ; 
            RECT 8.210 3.970 8.590 4.350 ; 
            RECT 7.580 0.400 7.880 2.430 ; 
            RECT 8.250 3.180 11.690 3.480 ; 
            RECT 8.250 4.010 8.550 6.390 ; 
            RECT 6.470 4.880 6.850 5.260 ; 
            RECT 6.510 4.920 6.810 6.390 ; 
    END 
END hvdevices 
END LIBRARY 

