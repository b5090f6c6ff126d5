VERSION 5.8 ; 
MACRO reset_mirror ; 
    CLASS BLOCK  ;
    FOREIGN reset_mirror 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 159.640 BY 93.150 ;
    PIN G 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 13.300 92.740 13.600 93.140 ; 
        END 
    END G 
    PIN OUT1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 152.080 92.740 152.380 93.140 ; 
        END 
    END OUT1 
    PIN OUT2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 153.280 92.740 153.580 93.140 ; 
        END 
    END OUT2 
    PIN OUT3 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 154.480 92.740 154.780 93.140 ; 
        END 
    END OUT3 
    PIN OUT4 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 155.680 92.740 155.980 93.140 ; 
        END 
    END OUT4 
    PIN OUT5 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 156.880 92.740 157.180 93.140 ; 
        END 
    END OUT5 
    PIN OUT6 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 158.080 92.740 158.380 93.140 ; 
        END 
    END OUT6 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.030 92.810 159.610 93.110 ; 
                RECT 0.030 0.040 159.610 0.340 ; 
                RECT 0.030 0.340 0.330 92.810 ; 
                RECT 159.310 0.340 159.610 92.810 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 23.000 8.310 23.520 13.610 ; 
            RECT 44.270 8.310 44.790 13.610 ; 
            RECT 65.540 8.310 66.060 13.610 ; 
            RECT 86.810 8.310 87.330 13.610 ; 
            RECT 108.080 8.310 108.600 13.610 ; 
            RECT 129.350 8.310 129.870 13.610 ; 
            RECT 23.000 14.780 23.520 20.080 ; 
            RECT 44.270 14.780 44.790 20.080 ; 
            RECT 65.540 14.780 66.060 20.080 ; 
            RECT 86.810 14.780 87.330 20.080 ; 
            RECT 108.080 14.780 108.600 20.080 ; 
            RECT 129.350 14.780 129.870 20.080 ; 
            RECT 23.000 21.250 23.520 26.550 ; 
            RECT 44.270 21.250 44.790 26.550 ; 
            RECT 65.540 21.250 66.060 26.550 ; 
            RECT 86.810 21.250 87.330 26.550 ; 
            RECT 108.080 21.250 108.600 26.550 ; 
            RECT 129.350 21.250 129.870 26.550 ; 
            RECT 23.000 27.720 23.520 33.020 ; 
            RECT 44.270 27.720 44.790 33.020 ; 
            RECT 65.540 27.720 66.060 33.020 ; 
            RECT 86.810 27.720 87.330 33.020 ; 
            RECT 108.080 27.720 108.600 33.020 ; 
            RECT 129.350 27.720 129.870 33.020 ; 
            RECT 23.000 34.190 23.520 39.490 ; 
            RECT 44.270 34.190 44.790 39.490 ; 
            RECT 65.540 34.190 66.060 39.490 ; 
            RECT 86.810 34.190 87.330 39.490 ; 
            RECT 108.080 34.190 108.600 39.490 ; 
            RECT 129.350 34.190 129.870 39.490 ; 
            RECT 23.000 40.660 23.520 45.960 ; 
            RECT 44.270 40.660 44.790 45.960 ; 
            RECT 65.540 40.660 66.060 45.960 ; 
            RECT 86.810 40.660 87.330 45.960 ; 
            RECT 108.080 40.660 108.600 45.960 ; 
            RECT 44.270 47.130 44.790 52.430 ; 
            RECT 65.540 47.130 66.060 52.430 ; 
            RECT 86.810 47.130 87.330 52.430 ; 
            RECT 108.080 47.130 108.600 52.430 ; 
            RECT 129.350 47.130 129.870 52.430 ; 
            RECT 23.000 53.600 23.520 58.900 ; 
            RECT 44.270 53.600 44.790 58.900 ; 
            RECT 65.540 53.600 66.060 58.900 ; 
            RECT 86.810 53.600 87.330 58.900 ; 
            RECT 108.080 53.600 108.600 58.900 ; 
            RECT 129.350 53.600 129.870 58.900 ; 
            RECT 23.000 60.070 23.520 65.370 ; 
            RECT 44.270 60.070 44.790 65.370 ; 
            RECT 65.540 60.070 66.060 65.370 ; 
            RECT 86.810 60.070 87.330 65.370 ; 
            RECT 108.080 60.070 108.600 65.370 ; 
            RECT 129.350 60.070 129.870 65.370 ; 
            RECT 23.000 66.540 23.520 71.840 ; 
            RECT 44.270 66.540 44.790 71.840 ; 
            RECT 65.540 66.540 66.060 71.840 ; 
            RECT 86.810 66.540 87.330 71.840 ; 
            RECT 108.080 66.540 108.600 71.840 ; 
            RECT 129.350 66.540 129.870 71.840 ; 
            RECT 23.000 73.010 23.520 78.310 ; 
            RECT 44.270 73.010 44.790 78.310 ; 
            RECT 65.540 73.010 66.060 78.310 ; 
            RECT 86.810 73.010 87.330 78.310 ; 
            RECT 108.080 73.010 108.600 78.310 ; 
            RECT 129.350 73.010 129.870 78.310 ; 
            RECT 23.000 79.480 23.520 84.780 ; 
            RECT 44.270 79.480 44.790 84.780 ; 
            RECT 65.540 79.480 66.060 84.780 ; 
            RECT 86.810 79.480 87.330 84.780 ; 
            RECT 108.080 79.480 108.600 84.780 ; 
            RECT 129.350 79.480 129.870 84.780 ; 
            RECT 1.660 1.080 151.210 1.740 ; 
            RECT 1.660 7.550 151.210 8.210 ; 
            RECT 1.660 14.020 151.210 14.680 ; 
            RECT 1.660 20.490 151.210 21.150 ; 
            RECT 1.660 26.960 151.210 27.620 ; 
            RECT 1.660 33.430 151.210 34.090 ; 
            RECT 1.660 39.900 151.210 40.560 ; 
            RECT 1.660 46.370 151.210 47.030 ; 
            RECT 1.660 52.840 151.210 53.500 ; 
            RECT 1.660 59.310 151.210 59.970 ; 
            RECT 1.660 65.780 151.210 66.440 ; 
            RECT 1.660 72.250 151.210 72.910 ; 
            RECT 1.660 78.720 151.210 79.380 ; 
            RECT 1.660 85.190 151.210 85.850 ; 
            RECT 12.620 7.550 13.140 13.610 ; 
            RECT 33.380 7.550 33.900 13.610 ; 
            RECT 33.890 7.550 34.410 13.610 ; 
            RECT 54.650 7.550 55.170 13.610 ; 
            RECT 55.160 7.550 55.680 13.610 ; 
            RECT 75.920 7.550 76.440 13.610 ; 
            RECT 76.430 7.550 76.950 13.610 ; 
            RECT 97.190 7.550 97.710 13.610 ; 
            RECT 97.700 7.550 98.220 13.610 ; 
            RECT 118.460 7.550 118.980 13.610 ; 
            RECT 118.970 7.550 119.490 13.610 ; 
            RECT 139.730 7.550 140.250 13.610 ; 
            RECT 12.620 14.020 13.140 20.080 ; 
            RECT 33.380 14.020 33.900 20.080 ; 
            RECT 33.890 14.020 34.410 20.080 ; 
            RECT 54.650 14.020 55.170 20.080 ; 
            RECT 55.160 14.020 55.680 20.080 ; 
            RECT 75.920 14.020 76.440 20.080 ; 
            RECT 76.430 14.020 76.950 20.080 ; 
            RECT 97.190 14.020 97.710 20.080 ; 
            RECT 97.700 14.020 98.220 20.080 ; 
            RECT 118.460 14.020 118.980 20.080 ; 
            RECT 118.970 14.020 119.490 20.080 ; 
            RECT 139.730 14.020 140.250 20.080 ; 
            RECT 12.620 20.490 13.140 26.550 ; 
            RECT 33.380 20.490 33.900 26.550 ; 
            RECT 33.890 20.490 34.410 26.550 ; 
            RECT 54.650 20.490 55.170 26.550 ; 
            RECT 55.160 20.490 55.680 26.550 ; 
            RECT 75.920 20.490 76.440 26.550 ; 
            RECT 76.430 20.490 76.950 26.550 ; 
            RECT 97.190 20.490 97.710 26.550 ; 
            RECT 97.700 20.490 98.220 26.550 ; 
            RECT 118.460 20.490 118.980 26.550 ; 
            RECT 118.970 20.490 119.490 26.550 ; 
            RECT 139.730 20.490 140.250 26.550 ; 
            RECT 12.620 26.960 13.140 33.020 ; 
            RECT 33.380 26.960 33.900 33.020 ; 
            RECT 33.890 26.960 34.410 33.020 ; 
            RECT 54.650 26.960 55.170 33.020 ; 
            RECT 55.160 26.960 55.680 33.020 ; 
            RECT 75.920 26.960 76.440 33.020 ; 
            RECT 76.430 26.960 76.950 33.020 ; 
            RECT 97.190 26.960 97.710 33.020 ; 
            RECT 97.700 26.960 98.220 33.020 ; 
            RECT 118.460 26.960 118.980 33.020 ; 
            RECT 118.970 26.960 119.490 33.020 ; 
            RECT 139.730 26.960 140.250 33.020 ; 
            RECT 12.620 33.430 13.140 39.490 ; 
            RECT 33.380 33.430 33.900 39.490 ; 
            RECT 33.890 33.430 34.410 39.490 ; 
            RECT 54.650 33.430 55.170 39.490 ; 
            RECT 55.160 33.430 55.680 39.490 ; 
            RECT 75.920 33.430 76.440 39.490 ; 
            RECT 76.430 33.430 76.950 39.490 ; 
            RECT 97.190 33.430 97.710 39.490 ; 
            RECT 97.700 33.430 98.220 39.490 ; 
            RECT 118.460 33.430 118.980 39.490 ; 
            RECT 118.970 33.430 119.490 39.490 ; 
            RECT 139.730 33.430 140.250 39.490 ; 
            RECT 12.620 39.900 13.140 45.960 ; 
            RECT 33.380 39.900 33.900 45.960 ; 
            RECT 33.890 39.900 34.410 45.960 ; 
            RECT 54.650 39.900 55.170 45.960 ; 
            RECT 55.160 39.900 55.680 45.960 ; 
            RECT 75.920 39.900 76.440 45.960 ; 
            RECT 76.430 39.900 76.950 45.960 ; 
            RECT 97.190 39.900 97.710 45.960 ; 
            RECT 97.700 39.900 98.220 45.960 ; 
            RECT 118.460 39.900 118.980 45.960 ; 
            RECT 33.890 46.370 34.410 52.430 ; 
            RECT 54.650 46.370 55.170 52.430 ; 
            RECT 55.160 46.370 55.680 52.430 ; 
            RECT 75.920 46.370 76.440 52.430 ; 
            RECT 76.430 46.370 76.950 52.430 ; 
            RECT 97.190 46.370 97.710 52.430 ; 
            RECT 97.700 46.370 98.220 52.430 ; 
            RECT 118.460 46.370 118.980 52.430 ; 
            RECT 118.970 46.370 119.490 52.430 ; 
            RECT 139.730 46.370 140.250 52.430 ; 
            RECT 12.620 52.840 13.140 58.900 ; 
            RECT 33.380 52.840 33.900 58.900 ; 
            RECT 33.890 52.840 34.410 58.900 ; 
            RECT 54.650 52.840 55.170 58.900 ; 
            RECT 55.160 52.840 55.680 58.900 ; 
            RECT 75.920 52.840 76.440 58.900 ; 
            RECT 76.430 52.840 76.950 58.900 ; 
            RECT 97.190 52.840 97.710 58.900 ; 
            RECT 97.700 52.840 98.220 58.900 ; 
            RECT 118.460 52.840 118.980 58.900 ; 
            RECT 118.970 52.840 119.490 58.900 ; 
            RECT 139.730 52.840 140.250 58.900 ; 
            RECT 12.620 59.310 13.140 65.370 ; 
            RECT 33.380 59.310 33.900 65.370 ; 
            RECT 33.890 59.310 34.410 65.370 ; 
            RECT 54.650 59.310 55.170 65.370 ; 
            RECT 55.160 59.310 55.680 65.370 ; 
            RECT 75.920 59.310 76.440 65.370 ; 
            RECT 76.430 59.310 76.950 65.370 ; 
            RECT 97.190 59.310 97.710 65.370 ; 
            RECT 97.700 59.310 98.220 65.370 ; 
            RECT 118.460 59.310 118.980 65.370 ; 
            RECT 118.970 59.310 119.490 65.370 ; 
            RECT 139.730 59.310 140.250 65.370 ; 
            RECT 12.620 65.780 13.140 71.840 ; 
            RECT 33.380 65.780 33.900 71.840 ; 
            RECT 33.890 65.780 34.410 71.840 ; 
            RECT 54.650 65.780 55.170 71.840 ; 
            RECT 55.160 65.780 55.680 71.840 ; 
            RECT 75.920 65.780 76.440 71.840 ; 
            RECT 76.430 65.780 76.950 71.840 ; 
            RECT 97.190 65.780 97.710 71.840 ; 
            RECT 97.700 65.780 98.220 71.840 ; 
            RECT 118.460 65.780 118.980 71.840 ; 
            RECT 118.970 65.780 119.490 71.840 ; 
            RECT 139.730 65.780 140.250 71.840 ; 
            RECT 12.620 72.250 13.140 78.310 ; 
            RECT 33.380 72.250 33.900 78.310 ; 
            RECT 33.890 72.250 34.410 78.310 ; 
            RECT 54.650 72.250 55.170 78.310 ; 
            RECT 55.160 72.250 55.680 78.310 ; 
            RECT 75.920 72.250 76.440 78.310 ; 
            RECT 76.430 72.250 76.950 78.310 ; 
            RECT 97.190 72.250 97.710 78.310 ; 
            RECT 97.700 72.250 98.220 78.310 ; 
            RECT 118.460 72.250 118.980 78.310 ; 
            RECT 118.970 72.250 119.490 78.310 ; 
            RECT 139.730 72.250 140.250 78.310 ; 
            RECT 12.620 78.720 13.140 84.780 ; 
            RECT 33.380 78.720 33.900 84.780 ; 
            RECT 33.890 78.720 34.410 84.780 ; 
            RECT 54.650 78.720 55.170 84.780 ; 
            RECT 55.160 78.720 55.680 84.780 ; 
            RECT 75.920 78.720 76.440 84.780 ; 
            RECT 76.430 78.720 76.950 84.780 ; 
            RECT 97.190 78.720 97.710 84.780 ; 
            RECT 97.700 78.720 98.220 84.780 ; 
            RECT 118.460 78.720 118.980 84.780 ; 
            RECT 118.970 78.720 119.490 84.780 ; 
            RECT 139.730 78.720 140.250 84.780 ; 
            RECT 12.620 1.080 13.140 7.140 ; 
            RECT 23.000 1.080 23.520 7.140 ; 
            RECT 33.380 1.080 33.900 7.140 ; 
            RECT 12.620 1.840 13.140 7.630 ; 
            RECT 12.620 7.010 33.440 7.630 ; 
            RECT 33.890 1.080 34.410 7.140 ; 
            RECT 44.270 1.080 44.790 7.140 ; 
            RECT 54.650 1.080 55.170 7.140 ; 
            RECT 33.890 1.840 34.410 7.630 ; 
            RECT 33.890 7.010 54.710 7.630 ; 
            RECT 55.160 1.080 55.680 7.140 ; 
            RECT 65.540 1.080 66.060 7.140 ; 
            RECT 75.920 1.080 76.440 7.140 ; 
            RECT 55.160 1.840 55.680 7.630 ; 
            RECT 55.160 7.010 75.980 7.630 ; 
            RECT 76.430 1.080 76.950 7.140 ; 
            RECT 86.810 1.080 87.330 7.140 ; 
            RECT 97.190 1.080 97.710 7.140 ; 
            RECT 76.430 1.840 76.950 7.630 ; 
            RECT 76.430 7.010 97.250 7.630 ; 
            RECT 97.700 1.080 98.220 7.140 ; 
            RECT 108.080 1.080 108.600 7.140 ; 
            RECT 118.460 1.080 118.980 7.140 ; 
            RECT 97.700 1.840 98.220 7.630 ; 
            RECT 97.700 7.010 118.520 7.630 ; 
            RECT 118.970 1.080 119.490 7.140 ; 
            RECT 129.350 1.080 129.870 7.140 ; 
            RECT 139.730 1.080 140.250 7.140 ; 
            RECT 118.970 1.840 119.490 7.630 ; 
            RECT 118.970 7.010 139.790 7.630 ; 
            RECT 12.620 85.190 13.140 91.250 ; 
            RECT 23.000 85.190 23.520 91.250 ; 
            RECT 33.380 85.190 33.900 91.250 ; 
            RECT 12.620 85.950 13.140 91.740 ; 
            RECT 12.620 91.120 33.440 91.740 ; 
            RECT 33.890 85.190 34.410 91.250 ; 
            RECT 44.270 85.190 44.790 91.250 ; 
            RECT 54.650 85.190 55.170 91.250 ; 
            RECT 33.890 85.950 34.410 91.740 ; 
            RECT 33.890 91.120 54.710 91.740 ; 
            RECT 55.160 85.190 55.680 91.250 ; 
            RECT 65.540 85.190 66.060 91.250 ; 
            RECT 75.920 85.190 76.440 91.250 ; 
            RECT 55.160 85.950 55.680 91.740 ; 
            RECT 55.160 91.120 75.980 91.740 ; 
            RECT 76.430 85.190 76.950 91.250 ; 
            RECT 86.810 85.190 87.330 91.250 ; 
            RECT 97.190 85.190 97.710 91.250 ; 
            RECT 76.430 85.950 76.950 91.740 ; 
            RECT 76.430 91.120 97.250 91.740 ; 
            RECT 97.700 85.190 98.220 91.250 ; 
            RECT 108.080 85.190 108.600 91.250 ; 
            RECT 118.460 85.190 118.980 91.250 ; 
            RECT 97.700 85.950 98.220 91.740 ; 
            RECT 97.700 91.120 118.520 91.740 ; 
            RECT 118.970 85.190 119.490 91.250 ; 
            RECT 129.350 85.190 129.870 91.250 ; 
            RECT 139.730 85.190 140.250 91.250 ; 
            RECT 118.970 85.950 119.490 91.740 ; 
            RECT 118.970 91.120 139.790 91.740 ; 
            RECT 1.730 1.080 2.250 7.140 ; 
            RECT 12.110 1.080 12.630 7.140 ; 
            RECT 1.730 1.840 2.250 7.630 ; 
            RECT 1.730 7.010 12.170 7.630 ; 
            RECT 140.240 1.080 140.760 7.140 ; 
            RECT 150.620 1.080 151.140 7.140 ; 
            RECT 150.620 1.840 151.140 7.630 ; 
            RECT 140.700 7.010 151.140 7.630 ; 
            RECT 1.730 7.550 2.250 13.610 ; 
            RECT 12.110 7.550 12.630 13.610 ; 
            RECT 1.730 8.310 2.250 14.100 ; 
            RECT 1.730 13.480 12.170 14.100 ; 
            RECT 140.240 7.550 140.760 13.610 ; 
            RECT 150.620 7.550 151.140 13.610 ; 
            RECT 150.620 8.310 151.140 14.100 ; 
            RECT 140.700 13.480 151.140 14.100 ; 
            RECT 1.730 14.020 2.250 20.080 ; 
            RECT 12.110 14.020 12.630 20.080 ; 
            RECT 1.730 14.780 2.250 20.570 ; 
            RECT 1.730 19.950 12.170 20.570 ; 
            RECT 140.240 14.020 140.760 20.080 ; 
            RECT 150.620 14.020 151.140 20.080 ; 
            RECT 150.620 14.780 151.140 20.570 ; 
            RECT 140.700 19.950 151.140 20.570 ; 
            RECT 1.730 20.490 2.250 26.550 ; 
            RECT 12.110 20.490 12.630 26.550 ; 
            RECT 1.730 21.250 2.250 27.040 ; 
            RECT 1.730 26.420 12.170 27.040 ; 
            RECT 140.240 20.490 140.760 26.550 ; 
            RECT 150.620 20.490 151.140 26.550 ; 
            RECT 150.620 21.250 151.140 27.040 ; 
            RECT 140.700 26.420 151.140 27.040 ; 
            RECT 1.730 26.960 2.250 33.020 ; 
            RECT 12.110 26.960 12.630 33.020 ; 
            RECT 1.730 27.720 2.250 33.510 ; 
            RECT 1.730 32.890 12.170 33.510 ; 
            RECT 140.240 26.960 140.760 33.020 ; 
            RECT 150.620 26.960 151.140 33.020 ; 
            RECT 150.620 27.720 151.140 33.510 ; 
            RECT 140.700 32.890 151.140 33.510 ; 
            RECT 1.730 33.430 2.250 39.490 ; 
            RECT 12.110 33.430 12.630 39.490 ; 
            RECT 1.730 34.190 2.250 39.980 ; 
            RECT 1.730 39.360 12.170 39.980 ; 
            RECT 140.240 33.430 140.760 39.490 ; 
            RECT 150.620 33.430 151.140 39.490 ; 
            RECT 150.620 34.190 151.140 39.980 ; 
            RECT 140.700 39.360 151.140 39.980 ; 
            RECT 1.730 39.900 2.250 45.960 ; 
            RECT 12.110 39.900 12.630 45.960 ; 
            RECT 1.730 40.660 2.250 46.450 ; 
            RECT 1.730 45.830 12.170 46.450 ; 
            RECT 140.240 39.900 140.760 45.960 ; 
            RECT 150.620 39.900 151.140 45.960 ; 
            RECT 150.620 40.660 151.140 46.450 ; 
            RECT 140.700 45.830 151.140 46.450 ; 
            RECT 1.730 46.370 2.250 52.430 ; 
            RECT 12.110 46.370 12.630 52.430 ; 
            RECT 1.730 47.130 2.250 52.920 ; 
            RECT 1.730 52.300 12.170 52.920 ; 
            RECT 140.240 46.370 140.760 52.430 ; 
            RECT 150.620 46.370 151.140 52.430 ; 
            RECT 150.620 47.130 151.140 52.920 ; 
            RECT 140.700 52.300 151.140 52.920 ; 
            RECT 1.730 52.840 2.250 58.900 ; 
            RECT 12.110 52.840 12.630 58.900 ; 
            RECT 1.730 53.600 2.250 59.390 ; 
            RECT 1.730 58.770 12.170 59.390 ; 
            RECT 140.240 52.840 140.760 58.900 ; 
            RECT 150.620 52.840 151.140 58.900 ; 
            RECT 150.620 53.600 151.140 59.390 ; 
            RECT 140.700 58.770 151.140 59.390 ; 
            RECT 1.730 59.310 2.250 65.370 ; 
            RECT 12.110 59.310 12.630 65.370 ; 
            RECT 1.730 60.070 2.250 65.860 ; 
            RECT 1.730 65.240 12.170 65.860 ; 
            RECT 140.240 59.310 140.760 65.370 ; 
            RECT 150.620 59.310 151.140 65.370 ; 
            RECT 150.620 60.070 151.140 65.860 ; 
            RECT 140.700 65.240 151.140 65.860 ; 
            RECT 1.730 65.780 2.250 71.840 ; 
            RECT 12.110 65.780 12.630 71.840 ; 
            RECT 1.730 66.540 2.250 72.330 ; 
            RECT 1.730 71.710 12.170 72.330 ; 
            RECT 140.240 65.780 140.760 71.840 ; 
            RECT 150.620 65.780 151.140 71.840 ; 
            RECT 150.620 66.540 151.140 72.330 ; 
            RECT 140.700 71.710 151.140 72.330 ; 
            RECT 1.730 72.250 2.250 78.310 ; 
            RECT 12.110 72.250 12.630 78.310 ; 
            RECT 1.730 73.010 2.250 78.800 ; 
            RECT 1.730 78.180 12.170 78.800 ; 
            RECT 140.240 72.250 140.760 78.310 ; 
            RECT 150.620 72.250 151.140 78.310 ; 
            RECT 150.620 73.010 151.140 78.800 ; 
            RECT 140.700 78.180 151.140 78.800 ; 
            RECT 1.730 78.720 2.250 84.780 ; 
            RECT 12.110 78.720 12.630 84.780 ; 
            RECT 1.730 79.480 2.250 85.270 ; 
            RECT 1.730 84.650 12.170 85.270 ; 
            RECT 140.240 78.720 140.760 84.780 ; 
            RECT 150.620 78.720 151.140 84.780 ; 
            RECT 150.620 79.480 151.140 85.270 ; 
            RECT 140.700 84.650 151.140 85.270 ; 
            RECT 1.730 85.190 2.250 91.250 ; 
            RECT 12.110 85.190 12.630 91.250 ; 
            RECT 1.730 85.950 2.250 91.740 ; 
            RECT 1.730 91.120 12.170 91.740 ; 
            RECT 140.240 85.190 140.760 91.250 ; 
            RECT 150.620 85.190 151.140 91.250 ; 
            RECT 150.620 85.950 151.140 91.740 ; 
            RECT 140.700 91.120 151.140 91.740 ; 
            RECT 118.970 39.900 119.490 45.960 ; 
            RECT 129.350 39.900 129.870 45.960 ; 
            RECT 139.730 39.900 140.250 45.960 ; 
            RECT 12.620 46.370 13.140 52.430 ; 
            RECT 23.000 46.370 23.520 52.430 ; 
            RECT 33.380 46.370 33.900 52.430 ; 
            RECT 13.080 13.480 139.790 14.100 ; 
            RECT 13.080 13.420 13.820 14.160 ; 
            RECT 13.080 19.950 139.790 20.570 ; 
            RECT 13.080 19.890 13.820 20.630 ; 
            RECT 13.080 26.420 139.790 27.040 ; 
            RECT 13.080 26.360 13.820 27.100 ; 
            RECT 13.080 32.890 139.790 33.510 ; 
            RECT 13.080 32.830 13.820 33.570 ; 
            RECT 13.080 39.360 139.790 39.980 ; 
            RECT 13.080 39.300 13.820 40.040 ; 
            RECT 13.080 45.830 139.790 46.450 ; 
            RECT 13.080 45.770 13.820 46.510 ; 
            RECT 13.080 52.300 139.790 52.920 ; 
            RECT 13.080 52.240 13.820 52.980 ; 
            RECT 13.080 58.770 139.790 59.390 ; 
            RECT 13.080 58.710 13.820 59.450 ; 
            RECT 13.080 65.240 139.790 65.860 ; 
            RECT 13.080 65.180 13.820 65.920 ; 
            RECT 13.080 71.710 139.790 72.330 ; 
            RECT 13.080 71.650 13.820 72.390 ; 
            RECT 13.080 78.180 139.790 78.800 ; 
            RECT 13.080 78.120 13.820 78.860 ; 
            RECT 13.080 84.650 139.790 85.270 ; 
            RECT 13.080 84.590 13.820 85.330 ; 
            RECT 22.890 9.090 23.630 9.830 ; 
            RECT 44.160 10.890 44.900 11.630 ; 
            RECT 65.430 10.290 66.170 11.030 ; 
            RECT 86.700 11.490 87.440 12.230 ; 
            RECT 107.970 9.090 108.710 9.830 ; 
            RECT 129.240 12.090 129.980 12.830 ; 
            RECT 22.890 15.560 23.630 16.300 ; 
            RECT 44.160 16.760 44.900 17.500 ; 
            RECT 65.540 19.720 66.060 20.570 ; 
            RECT 86.700 16.760 87.440 17.500 ; 
            RECT 107.970 18.560 108.710 19.300 ; 
            RECT 129.350 19.720 129.870 20.570 ; 
            RECT 23.000 26.190 23.520 27.040 ; 
            RECT 44.160 23.830 44.900 24.570 ; 
            RECT 65.430 24.430 66.170 25.170 ; 
            RECT 86.700 24.430 87.440 25.170 ; 
            RECT 107.970 25.030 108.710 25.770 ; 
            RECT 129.240 25.030 129.980 25.770 ; 
            RECT 22.890 29.100 23.630 29.840 ; 
            RECT 44.160 28.500 44.900 29.240 ; 
            RECT 65.540 32.660 66.060 33.510 ; 
            RECT 86.700 29.700 87.440 30.440 ; 
            RECT 107.970 30.900 108.710 31.640 ; 
            RECT 129.240 31.500 129.980 32.240 ; 
            RECT 22.890 36.170 23.630 36.910 ; 
            RECT 44.160 36.770 44.900 37.510 ; 
            RECT 65.430 36.770 66.170 37.510 ; 
            RECT 86.810 39.130 87.330 39.980 ; 
            RECT 107.970 37.370 108.710 38.110 ; 
            RECT 129.240 37.970 129.980 38.710 ; 
            RECT 22.890 42.040 23.630 42.780 ; 
            RECT 44.160 42.640 44.900 43.380 ; 
            RECT 65.430 43.240 66.170 43.980 ; 
            RECT 86.700 44.440 87.440 45.180 ; 
            RECT 107.970 44.440 108.710 45.180 ; 
            RECT 44.160 47.910 44.900 48.650 ; 
            RECT 65.430 47.910 66.170 48.650 ; 
            RECT 86.700 50.310 87.440 51.050 ; 
            RECT 107.970 49.710 108.710 50.450 ; 
            RECT 129.240 49.110 129.980 49.850 ; 
            RECT 22.890 55.580 23.630 56.320 ; 
            RECT 44.160 54.980 44.900 55.720 ; 
            RECT 65.540 58.540 66.060 59.390 ; 
            RECT 86.700 54.380 87.440 55.120 ; 
            RECT 107.970 54.380 108.710 55.120 ; 
            RECT 129.240 57.380 129.980 58.120 ; 
            RECT 22.890 63.250 23.630 63.990 ; 
            RECT 44.160 62.650 44.900 63.390 ; 
            RECT 65.430 61.450 66.170 62.190 ; 
            RECT 86.810 65.010 87.330 65.860 ; 
            RECT 107.970 63.850 108.710 64.590 ; 
            RECT 129.240 60.850 129.980 61.590 ; 
            RECT 22.890 67.320 23.630 68.060 ; 
            RECT 44.160 67.320 44.900 68.060 ; 
            RECT 65.430 70.320 66.170 71.060 ; 
            RECT 86.700 70.320 87.440 71.060 ; 
            RECT 107.970 69.720 108.710 70.460 ; 
            RECT 129.350 71.480 129.870 72.330 ; 
            RECT 23.000 77.950 23.520 78.800 ; 
            RECT 44.160 74.990 44.900 75.730 ; 
            RECT 65.430 76.790 66.170 77.530 ; 
            RECT 86.810 77.950 87.330 78.800 ; 
            RECT 107.970 76.790 108.710 77.530 ; 
            RECT 129.240 75.590 129.980 76.330 ; 
            RECT 22.890 82.660 23.630 83.400 ; 
            RECT 44.160 83.260 44.900 84.000 ; 
            RECT 65.430 82.060 66.170 82.800 ; 
            RECT 86.700 80.860 87.440 81.600 ; 
            RECT 107.970 81.460 108.710 82.200 ; 
            RECT 129.240 83.260 129.980 84.000 ; 
            RECT 6.810 1.040 7.550 1.780 ; 
            RECT 6.810 7.510 7.550 8.250 ; 
            RECT 6.810 13.980 7.550 14.720 ; 
            RECT 6.810 20.450 7.550 21.190 ; 
            RECT 6.810 26.920 7.550 27.660 ; 
            RECT 6.810 33.390 7.550 34.130 ; 
            RECT 6.810 39.860 7.550 40.600 ; 
            RECT 6.810 46.330 7.550 47.070 ; 
            RECT 6.810 52.800 7.550 53.540 ; 
            RECT 6.810 59.270 7.550 60.010 ; 
            RECT 6.810 65.740 7.550 66.480 ; 
            RECT 6.810 72.210 7.550 72.950 ; 
            RECT 6.810 78.680 7.550 79.420 ; 
            RECT 6.810 85.150 7.550 85.890 ; 
            RECT 6.990 0.000 7.370 0.040 ; 
            RECT 6.990 0.340 7.370 0.380 ; 
            RECT 151.440 0.000 151.820 0.040 ; 
            RECT 151.440 0.340 151.820 0.380 ; 
            RECT 151.440 92.770 151.820 92.810 ; 
            RECT 151.440 93.110 151.820 93.150 ; 
            RECT 152.640 0.000 153.020 0.040 ; 
            RECT 152.640 0.340 153.020 0.380 ; 
            RECT 152.640 92.770 153.020 92.810 ; 
            RECT 152.640 93.110 153.020 93.150 ; 
            RECT 153.840 0.000 154.220 0.040 ; 
            RECT 153.840 0.340 154.220 0.380 ; 
            RECT 153.840 92.770 154.220 92.810 ; 
            RECT 153.840 93.110 154.220 93.150 ; 
            RECT 155.040 0.000 155.420 0.040 ; 
            RECT 155.040 0.340 155.420 0.380 ; 
            RECT 155.040 92.770 155.420 92.810 ; 
            RECT 155.040 93.110 155.420 93.150 ; 
            RECT 156.240 0.000 156.620 0.040 ; 
            RECT 156.240 0.340 156.620 0.380 ; 
            RECT 156.240 92.770 156.620 92.810 ; 
            RECT 156.240 93.110 156.620 93.150 ; 
            RECT 157.440 0.000 157.820 0.040 ; 
            RECT 157.440 0.340 157.820 0.380 ; 
            RECT 157.440 92.770 157.820 92.810 ; 
            RECT 157.440 93.110 157.820 93.150 ; 
            RECT 158.640 0.000 159.020 0.040 ; 
            RECT 158.640 0.340 159.020 0.380 ; 
            RECT 158.640 92.770 159.020 92.810 ; 
            RECT 158.640 93.110 159.020 93.150 ; 
        LAYER Metal2 ;
            RECT 0.000 0.000 159.640 93.150 ; 
        LAYER Metal3 ;
            RECT 13.260 13.600 13.640 13.980 ; 
            RECT 13.260 20.070 13.640 20.450 ; 
            RECT 13.260 26.540 13.640 26.920 ; 
            RECT 13.260 33.010 13.640 33.390 ; 
            RECT 13.260 39.480 13.640 39.860 ; 
            RECT 13.260 45.950 13.640 46.330 ; 
            RECT 13.260 52.420 13.640 52.800 ; 
            RECT 13.260 58.890 13.640 59.270 ; 
            RECT 13.260 65.360 13.640 65.740 ; 
            RECT 13.260 71.830 13.640 72.210 ; 
            RECT 13.260 78.300 13.640 78.680 ; 
            RECT 13.260 84.770 13.640 85.150 ; 
            RECT 152.040 9.870 152.420 10.250 ; 
            RECT 153.240 10.470 153.620 10.850 ; 
            RECT 154.440 11.070 154.820 11.450 ; 
            RECT 155.640 11.670 156.020 12.050 ; 
            RECT 156.840 12.270 157.220 12.650 ; 
            RECT 158.040 9.270 158.420 9.650 ; 
            RECT 152.040 16.940 152.420 17.320 ; 
            RECT 153.240 17.540 153.620 17.920 ; 
            RECT 154.440 18.140 154.820 18.520 ; 
            RECT 155.640 18.740 156.020 19.120 ; 
            RECT 156.840 15.740 157.220 16.120 ; 
            RECT 158.040 16.340 158.420 16.720 ; 
            RECT 152.040 24.010 152.420 24.390 ; 
            RECT 153.240 24.610 153.620 24.990 ; 
            RECT 154.440 25.210 154.820 25.590 ; 
            RECT 155.640 22.210 156.020 22.590 ; 
            RECT 156.840 22.810 157.220 23.190 ; 
            RECT 158.040 23.410 158.420 23.790 ; 
            RECT 152.040 31.080 152.420 31.460 ; 
            RECT 153.240 31.680 153.620 32.060 ; 
            RECT 154.440 28.680 154.820 29.060 ; 
            RECT 155.640 29.280 156.020 29.660 ; 
            RECT 156.840 29.880 157.220 30.260 ; 
            RECT 158.040 30.480 158.420 30.860 ; 
            RECT 152.040 38.150 152.420 38.530 ; 
            RECT 153.240 35.150 153.620 35.530 ; 
            RECT 154.440 35.750 154.820 36.130 ; 
            RECT 155.640 36.350 156.020 36.730 ; 
            RECT 156.840 36.950 157.220 37.330 ; 
            RECT 158.040 37.550 158.420 37.930 ; 
            RECT 152.040 41.620 152.420 42.000 ; 
            RECT 153.240 42.220 153.620 42.600 ; 
            RECT 154.440 42.820 154.820 43.200 ; 
            RECT 155.640 43.420 156.020 43.800 ; 
            RECT 156.840 44.020 157.220 44.400 ; 
            RECT 158.040 44.620 158.420 45.000 ; 
            RECT 152.040 48.690 152.420 49.070 ; 
            RECT 153.240 49.290 153.620 49.670 ; 
            RECT 154.440 49.890 154.820 50.270 ; 
            RECT 155.640 50.490 156.020 50.870 ; 
            RECT 156.840 51.090 157.220 51.470 ; 
            RECT 158.040 48.090 158.420 48.470 ; 
            RECT 152.040 55.760 152.420 56.140 ; 
            RECT 153.240 56.360 153.620 56.740 ; 
            RECT 154.440 56.960 154.820 57.340 ; 
            RECT 155.640 57.560 156.020 57.940 ; 
            RECT 156.840 54.560 157.220 54.940 ; 
            RECT 158.040 55.160 158.420 55.540 ; 
            RECT 152.040 62.830 152.420 63.210 ; 
            RECT 153.240 63.430 153.620 63.810 ; 
            RECT 154.440 64.030 154.820 64.410 ; 
            RECT 155.640 61.030 156.020 61.410 ; 
            RECT 156.840 61.630 157.220 62.010 ; 
            RECT 158.040 62.230 158.420 62.610 ; 
            RECT 152.040 69.900 152.420 70.280 ; 
            RECT 153.240 70.500 153.620 70.880 ; 
            RECT 154.440 67.500 154.820 67.880 ; 
            RECT 155.640 68.100 156.020 68.480 ; 
            RECT 156.840 68.700 157.220 69.080 ; 
            RECT 158.040 69.300 158.420 69.680 ; 
            RECT 152.040 76.970 152.420 77.350 ; 
            RECT 153.240 73.970 153.620 74.350 ; 
            RECT 154.440 74.570 154.820 74.950 ; 
            RECT 155.640 75.170 156.020 75.550 ; 
            RECT 156.840 75.770 157.220 76.150 ; 
            RECT 158.040 76.370 158.420 76.750 ; 
            RECT 152.040 80.440 152.420 80.820 ; 
            RECT 153.240 81.040 153.620 81.420 ; 
            RECT 154.440 81.640 154.820 82.020 ; 
            RECT 155.640 82.240 156.020 82.620 ; 
            RECT 156.840 82.840 157.220 83.220 ; 
            RECT 158.040 83.440 158.420 83.820 ; 
            RECT 151.230 0.000 152.030 0.590 ; 
            RECT 151.230 92.560 152.030 93.150 ; 
            RECT 151.270 0.000 151.990 93.150 ; 
            RECT 152.430 0.000 153.230 0.590 ; 
            RECT 152.430 92.560 153.230 93.150 ; 
            RECT 152.470 0.000 153.190 93.150 ; 
            RECT 153.630 0.000 154.430 0.590 ; 
            RECT 153.630 92.560 154.430 93.150 ; 
            RECT 153.670 0.000 154.390 93.150 ; 
            RECT 154.830 0.000 155.630 0.590 ; 
            RECT 154.830 92.560 155.630 93.150 ; 
            RECT 154.870 0.000 155.590 93.150 ; 
            RECT 156.030 0.000 156.830 0.590 ; 
            RECT 156.030 92.560 156.830 93.150 ; 
            RECT 156.070 0.000 156.790 93.150 ; 
            RECT 157.230 0.000 158.030 0.590 ; 
            RECT 157.230 92.560 158.030 93.150 ; 
            RECT 157.270 0.000 157.990 93.150 ; 
            RECT 158.430 0.000 159.230 0.590 ; 
            RECT 158.430 92.560 159.230 93.150 ; 
            RECT 158.470 0.000 159.190 93.150 ; 
            RECT 13.300 13.790 13.600 92.740 ; 
            RECT 152.080 9.910 152.380 92.740 ; 
            RECT 153.280 10.510 153.580 92.740 ; 
            RECT 154.480 11.110 154.780 92.740 ; 
            RECT 155.680 11.710 155.980 92.740 ; 
            RECT 156.880 12.310 157.180 92.740 ; 
            RECT 158.080 9.310 158.380 92.740 ; 
    END 
END reset_mirror 
END LIBRARY 

