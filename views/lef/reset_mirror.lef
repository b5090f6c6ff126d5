VERSION 5.8 ; 
MACRO reset_mirror ; 
    CLASS BLOCK  ;
    FOREIGN reset_mirror 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 135.370 BY 106.080 ;
    PIN G 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 13.300 105.680 13.600 106.080 ; 
        END 
    END G 
    PIN REF 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 130.210 105.680 130.510 106.080 ; 
        END 
    END REF 
    PIN OUT1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 130.810 105.680 131.110 106.080 ; 
        END 
    END OUT1 
    PIN OUT2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 131.410 105.680 131.710 106.080 ; 
        END 
    END OUT2 
    PIN OUT3 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 132.010 105.680 132.310 106.080 ; 
        END 
    END OUT3 
    PIN OUT4 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 132.610 105.680 132.910 106.080 ; 
        END 
    END OUT4 
    PIN OUT5 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 133.210 105.680 133.510 106.080 ; 
        END 
    END OUT5 
    PIN OUT6 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 133.810 105.680 134.110 106.080 ; 
        END 
    END OUT6 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.030 105.750 135.340 106.050 ; 
                RECT 0.030 0.040 135.340 0.340 ; 
                RECT 0.030 0.340 0.330 105.750 ; 
                RECT 135.040 0.340 135.340 105.750 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 23.000 8.310 23.520 13.610 ; 
            RECT 44.270 8.310 44.790 13.610 ; 
            RECT 65.540 8.310 66.060 13.610 ; 
            RECT 86.810 8.310 87.330 13.610 ; 
            RECT 108.080 8.310 108.600 13.610 ; 
            RECT 23.000 14.780 23.520 20.080 ; 
            RECT 44.270 14.780 44.790 20.080 ; 
            RECT 65.540 14.780 66.060 20.080 ; 
            RECT 86.810 14.780 87.330 20.080 ; 
            RECT 108.080 14.780 108.600 20.080 ; 
            RECT 23.000 21.250 23.520 26.550 ; 
            RECT 44.270 21.250 44.790 26.550 ; 
            RECT 65.540 21.250 66.060 26.550 ; 
            RECT 86.810 21.250 87.330 26.550 ; 
            RECT 108.080 21.250 108.600 26.550 ; 
            RECT 23.000 27.720 23.520 33.020 ; 
            RECT 44.270 27.720 44.790 33.020 ; 
            RECT 65.540 27.720 66.060 33.020 ; 
            RECT 86.810 27.720 87.330 33.020 ; 
            RECT 108.080 27.720 108.600 33.020 ; 
            RECT 23.000 34.190 23.520 39.490 ; 
            RECT 44.270 34.190 44.790 39.490 ; 
            RECT 65.540 34.190 66.060 39.490 ; 
            RECT 86.810 34.190 87.330 39.490 ; 
            RECT 108.080 34.190 108.600 39.490 ; 
            RECT 23.000 40.660 23.520 45.960 ; 
            RECT 44.270 40.660 44.790 45.960 ; 
            RECT 65.540 40.660 66.060 45.960 ; 
            RECT 86.810 40.660 87.330 45.960 ; 
            RECT 108.080 40.660 108.600 45.960 ; 
            RECT 23.000 47.130 23.520 52.430 ; 
            RECT 44.270 47.130 44.790 52.430 ; 
            RECT 65.540 47.130 66.060 52.430 ; 
            RECT 86.810 47.130 87.330 52.430 ; 
            RECT 108.080 47.130 108.600 52.430 ; 
            RECT 23.000 53.600 23.520 58.900 ; 
            RECT 44.270 53.600 44.790 58.900 ; 
            RECT 65.540 53.600 66.060 58.900 ; 
            RECT 86.810 53.600 87.330 58.900 ; 
            RECT 108.080 53.600 108.600 58.900 ; 
            RECT 23.000 60.070 23.520 65.370 ; 
            RECT 44.270 60.070 44.790 65.370 ; 
            RECT 65.540 60.070 66.060 65.370 ; 
            RECT 86.810 60.070 87.330 65.370 ; 
            RECT 108.080 60.070 108.600 65.370 ; 
            RECT 23.000 66.540 23.520 71.840 ; 
            RECT 44.270 66.540 44.790 71.840 ; 
            RECT 65.540 66.540 66.060 71.840 ; 
            RECT 86.810 66.540 87.330 71.840 ; 
            RECT 108.080 66.540 108.600 71.840 ; 
            RECT 23.000 73.010 23.520 78.310 ; 
            RECT 44.270 73.010 44.790 78.310 ; 
            RECT 65.540 73.010 66.060 78.310 ; 
            RECT 86.810 73.010 87.330 78.310 ; 
            RECT 108.080 73.010 108.600 78.310 ; 
            RECT 23.000 79.480 23.520 84.780 ; 
            RECT 44.270 79.480 44.790 84.780 ; 
            RECT 65.540 79.480 66.060 84.780 ; 
            RECT 86.810 79.480 87.330 84.780 ; 
            RECT 108.080 79.480 108.600 84.780 ; 
            RECT 23.000 85.950 23.520 91.250 ; 
            RECT 44.270 85.950 44.790 91.250 ; 
            RECT 65.540 85.950 66.060 91.250 ; 
            RECT 86.810 85.950 87.330 91.250 ; 
            RECT 108.080 85.950 108.600 91.250 ; 
            RECT 23.000 92.420 23.520 97.720 ; 
            RECT 44.270 92.420 44.790 97.720 ; 
            RECT 65.540 92.420 66.060 97.720 ; 
            RECT 86.810 92.420 87.330 97.720 ; 
            RECT 108.080 92.420 108.600 97.720 ; 
            RECT 1.660 1.080 129.940 1.740 ; 
            RECT 1.660 7.550 129.940 8.210 ; 
            RECT 1.660 14.020 129.940 14.680 ; 
            RECT 1.660 20.490 129.940 21.150 ; 
            RECT 1.660 26.960 129.940 27.620 ; 
            RECT 1.660 33.430 129.940 34.090 ; 
            RECT 1.660 39.900 129.940 40.560 ; 
            RECT 1.660 46.370 129.940 47.030 ; 
            RECT 1.660 52.840 129.940 53.500 ; 
            RECT 1.660 59.310 129.940 59.970 ; 
            RECT 1.660 65.780 129.940 66.440 ; 
            RECT 1.660 72.250 129.940 72.910 ; 
            RECT 1.660 78.720 129.940 79.380 ; 
            RECT 1.660 85.190 129.940 85.850 ; 
            RECT 1.660 91.660 129.940 92.320 ; 
            RECT 1.660 98.130 129.940 98.790 ; 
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
            RECT 12.620 46.370 13.140 52.430 ; 
            RECT 33.380 46.370 33.900 52.430 ; 
            RECT 33.890 46.370 34.410 52.430 ; 
            RECT 54.650 46.370 55.170 52.430 ; 
            RECT 55.160 46.370 55.680 52.430 ; 
            RECT 75.920 46.370 76.440 52.430 ; 
            RECT 76.430 46.370 76.950 52.430 ; 
            RECT 97.190 46.370 97.710 52.430 ; 
            RECT 97.700 46.370 98.220 52.430 ; 
            RECT 118.460 46.370 118.980 52.430 ; 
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
            RECT 12.620 85.190 13.140 91.250 ; 
            RECT 33.380 85.190 33.900 91.250 ; 
            RECT 33.890 85.190 34.410 91.250 ; 
            RECT 54.650 85.190 55.170 91.250 ; 
            RECT 55.160 85.190 55.680 91.250 ; 
            RECT 75.920 85.190 76.440 91.250 ; 
            RECT 76.430 85.190 76.950 91.250 ; 
            RECT 97.190 85.190 97.710 91.250 ; 
            RECT 97.700 85.190 98.220 91.250 ; 
            RECT 118.460 85.190 118.980 91.250 ; 
            RECT 12.620 91.660 13.140 97.720 ; 
            RECT 33.380 91.660 33.900 97.720 ; 
            RECT 33.890 91.660 34.410 97.720 ; 
            RECT 54.650 91.660 55.170 97.720 ; 
            RECT 55.160 91.660 55.680 97.720 ; 
            RECT 75.920 91.660 76.440 97.720 ; 
            RECT 76.430 91.660 76.950 97.720 ; 
            RECT 97.190 91.660 97.710 97.720 ; 
            RECT 97.700 91.660 98.220 97.720 ; 
            RECT 118.460 91.660 118.980 97.720 ; 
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
            RECT 12.620 98.130 13.140 104.190 ; 
            RECT 23.000 98.130 23.520 104.190 ; 
            RECT 33.380 98.130 33.900 104.190 ; 
            RECT 12.620 98.890 13.140 104.680 ; 
            RECT 12.620 104.060 33.440 104.680 ; 
            RECT 33.890 98.130 34.410 104.190 ; 
            RECT 44.270 98.130 44.790 104.190 ; 
            RECT 54.650 98.130 55.170 104.190 ; 
            RECT 33.890 98.890 34.410 104.680 ; 
            RECT 33.890 104.060 54.710 104.680 ; 
            RECT 55.160 98.130 55.680 104.190 ; 
            RECT 65.540 98.130 66.060 104.190 ; 
            RECT 75.920 98.130 76.440 104.190 ; 
            RECT 55.160 98.890 55.680 104.680 ; 
            RECT 55.160 104.060 75.980 104.680 ; 
            RECT 76.430 98.130 76.950 104.190 ; 
            RECT 86.810 98.130 87.330 104.190 ; 
            RECT 97.190 98.130 97.710 104.190 ; 
            RECT 76.430 98.890 76.950 104.680 ; 
            RECT 76.430 104.060 97.250 104.680 ; 
            RECT 97.700 98.130 98.220 104.190 ; 
            RECT 108.080 98.130 108.600 104.190 ; 
            RECT 118.460 98.130 118.980 104.190 ; 
            RECT 97.700 98.890 98.220 104.680 ; 
            RECT 97.700 104.060 118.520 104.680 ; 
            RECT 1.730 1.080 2.250 7.140 ; 
            RECT 12.110 1.080 12.630 7.140 ; 
            RECT 1.730 1.840 2.250 7.630 ; 
            RECT 1.730 7.010 12.170 7.630 ; 
            RECT 118.970 1.080 119.490 7.140 ; 
            RECT 129.350 1.080 129.870 7.140 ; 
            RECT 129.350 1.840 129.870 7.630 ; 
            RECT 119.430 7.010 129.870 7.630 ; 
            RECT 1.730 7.550 2.250 13.610 ; 
            RECT 12.110 7.550 12.630 13.610 ; 
            RECT 1.730 8.310 2.250 14.100 ; 
            RECT 1.730 13.480 12.170 14.100 ; 
            RECT 118.970 7.550 119.490 13.610 ; 
            RECT 129.350 7.550 129.870 13.610 ; 
            RECT 129.350 8.310 129.870 14.100 ; 
            RECT 119.430 13.480 129.870 14.100 ; 
            RECT 1.730 14.020 2.250 20.080 ; 
            RECT 12.110 14.020 12.630 20.080 ; 
            RECT 1.730 14.780 2.250 20.570 ; 
            RECT 1.730 19.950 12.170 20.570 ; 
            RECT 118.970 14.020 119.490 20.080 ; 
            RECT 129.350 14.020 129.870 20.080 ; 
            RECT 129.350 14.780 129.870 20.570 ; 
            RECT 119.430 19.950 129.870 20.570 ; 
            RECT 1.730 20.490 2.250 26.550 ; 
            RECT 12.110 20.490 12.630 26.550 ; 
            RECT 1.730 21.250 2.250 27.040 ; 
            RECT 1.730 26.420 12.170 27.040 ; 
            RECT 118.970 20.490 119.490 26.550 ; 
            RECT 129.350 20.490 129.870 26.550 ; 
            RECT 129.350 21.250 129.870 27.040 ; 
            RECT 119.430 26.420 129.870 27.040 ; 
            RECT 1.730 26.960 2.250 33.020 ; 
            RECT 12.110 26.960 12.630 33.020 ; 
            RECT 1.730 27.720 2.250 33.510 ; 
            RECT 1.730 32.890 12.170 33.510 ; 
            RECT 118.970 26.960 119.490 33.020 ; 
            RECT 129.350 26.960 129.870 33.020 ; 
            RECT 129.350 27.720 129.870 33.510 ; 
            RECT 119.430 32.890 129.870 33.510 ; 
            RECT 1.730 33.430 2.250 39.490 ; 
            RECT 12.110 33.430 12.630 39.490 ; 
            RECT 1.730 34.190 2.250 39.980 ; 
            RECT 1.730 39.360 12.170 39.980 ; 
            RECT 118.970 33.430 119.490 39.490 ; 
            RECT 129.350 33.430 129.870 39.490 ; 
            RECT 129.350 34.190 129.870 39.980 ; 
            RECT 119.430 39.360 129.870 39.980 ; 
            RECT 1.730 39.900 2.250 45.960 ; 
            RECT 12.110 39.900 12.630 45.960 ; 
            RECT 1.730 40.660 2.250 46.450 ; 
            RECT 1.730 45.830 12.170 46.450 ; 
            RECT 118.970 39.900 119.490 45.960 ; 
            RECT 129.350 39.900 129.870 45.960 ; 
            RECT 129.350 40.660 129.870 46.450 ; 
            RECT 119.430 45.830 129.870 46.450 ; 
            RECT 1.730 46.370 2.250 52.430 ; 
            RECT 12.110 46.370 12.630 52.430 ; 
            RECT 1.730 47.130 2.250 52.920 ; 
            RECT 1.730 52.300 12.170 52.920 ; 
            RECT 118.970 46.370 119.490 52.430 ; 
            RECT 129.350 46.370 129.870 52.430 ; 
            RECT 129.350 47.130 129.870 52.920 ; 
            RECT 119.430 52.300 129.870 52.920 ; 
            RECT 1.730 52.840 2.250 58.900 ; 
            RECT 12.110 52.840 12.630 58.900 ; 
            RECT 1.730 53.600 2.250 59.390 ; 
            RECT 1.730 58.770 12.170 59.390 ; 
            RECT 118.970 52.840 119.490 58.900 ; 
            RECT 129.350 52.840 129.870 58.900 ; 
            RECT 129.350 53.600 129.870 59.390 ; 
            RECT 119.430 58.770 129.870 59.390 ; 
            RECT 1.730 59.310 2.250 65.370 ; 
            RECT 12.110 59.310 12.630 65.370 ; 
            RECT 1.730 60.070 2.250 65.860 ; 
            RECT 1.730 65.240 12.170 65.860 ; 
            RECT 118.970 59.310 119.490 65.370 ; 
            RECT 129.350 59.310 129.870 65.370 ; 
            RECT 129.350 60.070 129.870 65.860 ; 
            RECT 119.430 65.240 129.870 65.860 ; 
            RECT 1.730 65.780 2.250 71.840 ; 
            RECT 12.110 65.780 12.630 71.840 ; 
            RECT 1.730 66.540 2.250 72.330 ; 
            RECT 1.730 71.710 12.170 72.330 ; 
            RECT 118.970 65.780 119.490 71.840 ; 
            RECT 129.350 65.780 129.870 71.840 ; 
            RECT 129.350 66.540 129.870 72.330 ; 
            RECT 119.430 71.710 129.870 72.330 ; 
            RECT 1.730 72.250 2.250 78.310 ; 
            RECT 12.110 72.250 12.630 78.310 ; 
            RECT 1.730 73.010 2.250 78.800 ; 
            RECT 1.730 78.180 12.170 78.800 ; 
            RECT 118.970 72.250 119.490 78.310 ; 
            RECT 129.350 72.250 129.870 78.310 ; 
            RECT 129.350 73.010 129.870 78.800 ; 
            RECT 119.430 78.180 129.870 78.800 ; 
            RECT 1.730 78.720 2.250 84.780 ; 
            RECT 12.110 78.720 12.630 84.780 ; 
            RECT 1.730 79.480 2.250 85.270 ; 
            RECT 1.730 84.650 12.170 85.270 ; 
            RECT 118.970 78.720 119.490 84.780 ; 
            RECT 129.350 78.720 129.870 84.780 ; 
            RECT 129.350 79.480 129.870 85.270 ; 
            RECT 119.430 84.650 129.870 85.270 ; 
            RECT 1.730 85.190 2.250 91.250 ; 
            RECT 12.110 85.190 12.630 91.250 ; 
            RECT 1.730 85.950 2.250 91.740 ; 
            RECT 1.730 91.120 12.170 91.740 ; 
            RECT 118.970 85.190 119.490 91.250 ; 
            RECT 129.350 85.190 129.870 91.250 ; 
            RECT 129.350 85.950 129.870 91.740 ; 
            RECT 119.430 91.120 129.870 91.740 ; 
            RECT 1.730 91.660 2.250 97.720 ; 
            RECT 12.110 91.660 12.630 97.720 ; 
            RECT 1.730 92.420 2.250 98.210 ; 
            RECT 1.730 97.590 12.170 98.210 ; 
            RECT 118.970 91.660 119.490 97.720 ; 
            RECT 129.350 91.660 129.870 97.720 ; 
            RECT 129.350 92.420 129.870 98.210 ; 
            RECT 119.430 97.590 129.870 98.210 ; 
            RECT 1.730 98.130 2.250 104.190 ; 
            RECT 12.110 98.130 12.630 104.190 ; 
            RECT 1.730 98.890 2.250 104.680 ; 
            RECT 1.730 104.060 12.170 104.680 ; 
            RECT 118.970 98.130 119.490 104.190 ; 
            RECT 129.350 98.130 129.870 104.190 ; 
            RECT 129.350 98.890 129.870 104.680 ; 
            RECT 119.430 104.060 129.870 104.680 ; 
            RECT 13.080 13.480 118.520 14.100 ; 
            RECT 13.080 13.420 13.820 14.160 ; 
            RECT 13.080 19.950 118.520 20.570 ; 
            RECT 13.080 19.890 13.820 20.630 ; 
            RECT 13.080 26.420 118.520 27.040 ; 
            RECT 13.080 26.360 13.820 27.100 ; 
            RECT 13.080 32.890 118.520 33.510 ; 
            RECT 13.080 32.830 13.820 33.570 ; 
            RECT 13.080 39.360 118.520 39.980 ; 
            RECT 13.080 39.300 13.820 40.040 ; 
            RECT 13.080 45.830 118.520 46.450 ; 
            RECT 13.080 45.770 13.820 46.510 ; 
            RECT 13.080 52.300 118.520 52.920 ; 
            RECT 13.080 52.240 13.820 52.980 ; 
            RECT 13.080 58.770 118.520 59.390 ; 
            RECT 13.080 58.710 13.820 59.450 ; 
            RECT 13.080 65.240 118.520 65.860 ; 
            RECT 13.080 65.180 13.820 65.920 ; 
            RECT 13.080 71.710 118.520 72.330 ; 
            RECT 13.080 71.650 13.820 72.390 ; 
            RECT 13.080 78.180 118.520 78.800 ; 
            RECT 13.080 78.120 13.820 78.860 ; 
            RECT 13.080 84.650 118.520 85.270 ; 
            RECT 13.080 84.590 13.820 85.330 ; 
            RECT 13.080 91.120 118.520 91.740 ; 
            RECT 13.080 91.060 13.820 91.800 ; 
            RECT 13.080 97.590 118.520 98.210 ; 
            RECT 13.080 97.530 13.820 98.270 ; 
            RECT 22.890 8.790 23.630 9.530 ; 
            RECT 44.160 9.390 44.900 10.130 ; 
            RECT 65.430 9.990 66.170 10.730 ; 
            RECT 86.700 10.590 87.440 11.330 ; 
            RECT 107.970 11.190 108.710 11.930 ; 
            RECT 22.890 18.260 23.630 19.000 ; 
            RECT 44.160 18.860 44.900 19.600 ; 
            RECT 65.430 15.260 66.170 16.000 ; 
            RECT 86.700 15.860 87.440 16.600 ; 
            RECT 107.970 16.460 108.710 17.200 ; 
            RECT 22.890 23.530 23.630 24.270 ; 
            RECT 44.160 24.130 44.900 24.870 ; 
            RECT 65.430 24.730 66.170 25.470 ; 
            RECT 86.700 25.330 87.440 26.070 ; 
            RECT 107.970 21.730 108.710 22.470 ; 
            RECT 22.890 28.800 23.630 29.540 ; 
            RECT 44.160 29.400 44.900 30.140 ; 
            RECT 65.430 30.000 66.170 30.740 ; 
            RECT 86.700 30.600 87.440 31.340 ; 
            RECT 107.970 31.200 108.710 31.940 ; 
            RECT 22.890 38.270 23.630 39.010 ; 
            RECT 44.160 34.670 44.900 35.410 ; 
            RECT 65.430 35.270 66.170 36.010 ; 
            RECT 86.700 35.870 87.440 36.610 ; 
            RECT 107.970 36.470 108.710 37.210 ; 
            RECT 22.890 43.540 23.630 44.280 ; 
            RECT 44.160 44.140 44.900 44.880 ; 
            RECT 65.430 44.740 66.170 45.480 ; 
            RECT 86.700 41.140 87.440 41.880 ; 
            RECT 107.970 41.740 108.710 42.480 ; 
            RECT 22.890 48.810 23.630 49.550 ; 
            RECT 44.160 49.410 44.900 50.150 ; 
            RECT 65.430 50.010 66.170 50.750 ; 
            RECT 86.700 50.610 87.440 51.350 ; 
            RECT 107.970 51.210 108.710 51.950 ; 
            RECT 22.890 57.680 23.630 58.420 ; 
            RECT 44.160 57.080 44.900 57.820 ; 
            RECT 65.430 56.480 66.170 57.220 ; 
            RECT 86.700 55.880 87.440 56.620 ; 
            RECT 107.970 55.280 108.710 56.020 ; 
            RECT 22.890 61.150 23.630 61.890 ; 
            RECT 44.160 60.550 44.900 61.290 ; 
            RECT 65.430 64.150 66.170 64.890 ; 
            RECT 86.700 63.550 87.440 64.290 ; 
            RECT 107.970 62.950 108.710 63.690 ; 
            RECT 22.890 68.820 23.630 69.560 ; 
            RECT 44.160 68.220 44.900 68.960 ; 
            RECT 65.430 67.620 66.170 68.360 ; 
            RECT 86.700 67.020 87.440 67.760 ; 
            RECT 107.970 70.620 108.710 71.360 ; 
            RECT 22.890 76.490 23.630 77.230 ; 
            RECT 44.160 75.890 44.900 76.630 ; 
            RECT 65.430 75.290 66.170 76.030 ; 
            RECT 86.700 74.690 87.440 75.430 ; 
            RECT 107.970 74.090 108.710 74.830 ; 
            RECT 22.890 79.960 23.630 80.700 ; 
            RECT 44.160 83.560 44.900 84.300 ; 
            RECT 65.430 82.960 66.170 83.700 ; 
            RECT 86.700 82.360 87.440 83.100 ; 
            RECT 107.970 81.760 108.710 82.500 ; 
            RECT 22.890 87.630 23.630 88.370 ; 
            RECT 44.160 87.030 44.900 87.770 ; 
            RECT 65.430 86.430 66.170 87.170 ; 
            RECT 86.700 90.030 87.440 90.770 ; 
            RECT 107.970 89.430 108.710 90.170 ; 
            RECT 22.890 95.300 23.630 96.040 ; 
            RECT 44.160 94.700 44.900 95.440 ; 
            RECT 65.430 94.100 66.170 94.840 ; 
            RECT 86.700 93.500 87.440 94.240 ; 
            RECT 107.970 92.900 108.710 93.640 ; 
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
            RECT 6.810 91.620 7.550 92.360 ; 
            RECT 6.810 98.090 7.550 98.830 ; 
            RECT 6.990 0.000 7.370 0.040 ; 
            RECT 6.990 0.340 7.370 0.380 ; 
        LAYER Metal2 ;
            RECT 0.000 0.000 135.370 106.080 ; 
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
            RECT 13.260 91.240 13.640 91.620 ; 
            RECT 13.260 97.710 13.640 98.090 ; 
            RECT 130.170 8.970 130.550 9.350 ; 
            RECT 130.770 9.570 131.150 9.950 ; 
            RECT 131.370 10.170 131.750 10.550 ; 
            RECT 131.970 10.770 132.350 11.150 ; 
            RECT 132.570 11.370 132.950 11.750 ; 
            RECT 130.170 15.440 130.550 15.820 ; 
            RECT 130.770 16.040 131.150 16.420 ; 
            RECT 131.370 16.640 131.750 17.020 ; 
            RECT 133.170 18.440 133.550 18.820 ; 
            RECT 133.770 19.040 134.150 19.420 ; 
            RECT 130.170 21.910 130.550 22.290 ; 
            RECT 131.970 23.710 132.350 24.090 ; 
            RECT 132.570 24.310 132.950 24.690 ; 
            RECT 133.170 24.910 133.550 25.290 ; 
            RECT 133.770 25.510 134.150 25.890 ; 
            RECT 130.770 28.980 131.150 29.360 ; 
            RECT 131.370 29.580 131.750 29.960 ; 
            RECT 131.970 30.180 132.350 30.560 ; 
            RECT 132.570 30.780 132.950 31.160 ; 
            RECT 133.170 31.380 133.550 31.760 ; 
            RECT 130.170 34.850 130.550 35.230 ; 
            RECT 130.770 35.450 131.150 35.830 ; 
            RECT 131.370 36.050 131.750 36.430 ; 
            RECT 131.970 36.650 132.350 37.030 ; 
            RECT 133.770 38.450 134.150 38.830 ; 
            RECT 130.170 41.320 130.550 41.700 ; 
            RECT 130.770 41.920 131.150 42.300 ; 
            RECT 132.570 43.720 132.950 44.100 ; 
            RECT 133.170 44.320 133.550 44.700 ; 
            RECT 133.770 44.920 134.150 45.300 ; 
            RECT 131.370 48.990 131.750 49.370 ; 
            RECT 131.970 49.590 132.350 49.970 ; 
            RECT 132.570 50.190 132.950 50.570 ; 
            RECT 133.170 50.790 133.550 51.170 ; 
            RECT 133.770 51.390 134.150 51.770 ; 
            RECT 131.370 55.460 131.750 55.840 ; 
            RECT 131.970 56.060 132.350 56.440 ; 
            RECT 132.570 56.660 132.950 57.040 ; 
            RECT 133.170 57.260 133.550 57.640 ; 
            RECT 133.770 57.860 134.150 58.240 ; 
            RECT 130.170 60.730 130.550 61.110 ; 
            RECT 130.770 61.330 131.150 61.710 ; 
            RECT 132.570 63.130 132.950 63.510 ; 
            RECT 133.170 63.730 133.550 64.110 ; 
            RECT 133.770 64.330 134.150 64.710 ; 
            RECT 130.170 67.200 130.550 67.580 ; 
            RECT 130.770 67.800 131.150 68.180 ; 
            RECT 131.370 68.400 131.750 68.780 ; 
            RECT 131.970 69.000 132.350 69.380 ; 
            RECT 133.770 70.800 134.150 71.180 ; 
            RECT 130.770 74.270 131.150 74.650 ; 
            RECT 131.370 74.870 131.750 75.250 ; 
            RECT 131.970 75.470 132.350 75.850 ; 
            RECT 132.570 76.070 132.950 76.450 ; 
            RECT 133.170 76.670 133.550 77.050 ; 
            RECT 130.170 80.140 130.550 80.520 ; 
            RECT 131.970 81.940 132.350 82.320 ; 
            RECT 132.570 82.540 132.950 82.920 ; 
            RECT 133.170 83.140 133.550 83.520 ; 
            RECT 133.770 83.740 134.150 84.120 ; 
            RECT 130.170 86.610 130.550 86.990 ; 
            RECT 130.770 87.210 131.150 87.590 ; 
            RECT 131.370 87.810 131.750 88.190 ; 
            RECT 133.170 89.610 133.550 89.990 ; 
            RECT 133.770 90.210 134.150 90.590 ; 
            RECT 130.170 93.080 130.550 93.460 ; 
            RECT 130.770 93.680 131.150 94.060 ; 
            RECT 131.370 94.280 131.750 94.660 ; 
            RECT 131.970 94.880 132.350 95.260 ; 
            RECT 132.570 95.480 132.950 95.860 ; 
            RECT 13.300 13.790 13.600 105.680 ; 
            RECT 130.210 9.010 130.510 105.680 ; 
            RECT 130.810 9.610 131.110 105.680 ; 
            RECT 131.410 10.210 131.710 105.680 ; 
            RECT 132.010 10.810 132.310 105.680 ; 
            RECT 132.610 11.410 132.910 105.680 ; 
            RECT 133.210 18.480 133.510 105.680 ; 
            RECT 133.810 19.080 134.110 105.680 ; 
    END 
END reset_mirror 
END LIBRARY 

