VERSION 5.8 ; 
MACRO output_mirror ; 
    CLASS BLOCK  ;
    FOREIGN output_mirror 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 94.110 BY 86.760 ;
    PIN G 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 14.840 86.360 15.140 86.760 ; 
        END 
    END G 
    PIN REF 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 89.810 86.360 90.110 86.760 ; 
        END 
    END REF 
    PIN OUT1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 91.010 86.360 91.310 86.760 ; 
        END 
    END OUT1 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal2 ;
                RECT 8.570 86.360 8.870 86.760 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.030 86.430 94.080 86.730 ; 
                RECT 0.030 0.030 94.080 0.330 ; 
                RECT 0.030 0.330 0.330 86.430 ; 
                RECT 93.780 0.330 94.080 86.430 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 24.540 10.830 25.060 16.130 ; 
            RECT 45.810 10.830 46.330 16.130 ; 
            RECT 67.080 10.830 67.600 16.130 ; 
            RECT 24.540 17.550 25.060 22.850 ; 
            RECT 45.810 17.550 46.330 22.850 ; 
            RECT 67.080 17.550 67.600 22.850 ; 
            RECT 24.540 24.270 25.060 29.570 ; 
            RECT 45.810 24.270 46.330 29.570 ; 
            RECT 67.080 24.270 67.600 29.570 ; 
            RECT 24.540 30.990 25.060 36.290 ; 
            RECT 45.810 30.990 46.330 36.290 ; 
            RECT 67.080 30.990 67.600 36.290 ; 
            RECT 24.540 37.710 25.060 43.010 ; 
            RECT 45.810 37.710 46.330 43.010 ; 
            RECT 67.080 37.710 67.600 43.010 ; 
            RECT 24.540 44.430 25.060 49.730 ; 
            RECT 45.810 44.430 46.330 49.730 ; 
            RECT 67.080 44.430 67.600 49.730 ; 
            RECT 24.540 51.150 25.060 56.450 ; 
            RECT 45.810 51.150 46.330 56.450 ; 
            RECT 67.080 51.150 67.600 56.450 ; 
            RECT 24.540 57.870 25.060 63.170 ; 
            RECT 45.810 57.870 46.330 63.170 ; 
            RECT 67.080 57.870 67.600 63.170 ; 
            RECT 24.540 64.590 25.060 69.890 ; 
            RECT 45.810 64.590 46.330 69.890 ; 
            RECT 67.080 64.590 67.600 69.890 ; 
            RECT 24.540 71.310 25.060 76.610 ; 
            RECT 45.810 71.310 46.330 76.610 ; 
            RECT 67.080 71.310 67.600 76.610 ; 
            RECT 3.200 3.200 88.940 3.860 ; 
            RECT 3.200 9.920 88.940 10.580 ; 
            RECT 3.200 16.640 88.940 17.300 ; 
            RECT 3.200 23.360 88.940 24.020 ; 
            RECT 3.200 30.080 88.940 30.740 ; 
            RECT 3.200 36.800 88.940 37.460 ; 
            RECT 3.200 43.520 88.940 44.180 ; 
            RECT 3.200 50.240 88.940 50.900 ; 
            RECT 3.200 56.960 88.940 57.620 ; 
            RECT 3.200 63.680 88.940 64.340 ; 
            RECT 3.200 70.400 88.940 71.060 ; 
            RECT 3.200 77.120 88.940 77.780 ; 
            RECT 14.160 9.920 14.680 16.130 ; 
            RECT 34.920 9.920 35.440 16.130 ; 
            RECT 35.430 9.920 35.950 16.130 ; 
            RECT 56.190 9.920 56.710 16.130 ; 
            RECT 56.700 9.920 57.220 16.130 ; 
            RECT 77.460 9.920 77.980 16.130 ; 
            RECT 14.160 16.640 14.680 22.850 ; 
            RECT 34.920 16.640 35.440 22.850 ; 
            RECT 35.430 16.640 35.950 22.850 ; 
            RECT 56.190 16.640 56.710 22.850 ; 
            RECT 56.700 16.640 57.220 22.850 ; 
            RECT 77.460 16.640 77.980 22.850 ; 
            RECT 14.160 23.360 14.680 29.570 ; 
            RECT 34.920 23.360 35.440 29.570 ; 
            RECT 35.430 23.360 35.950 29.570 ; 
            RECT 56.190 23.360 56.710 29.570 ; 
            RECT 56.700 23.360 57.220 29.570 ; 
            RECT 77.460 23.360 77.980 29.570 ; 
            RECT 14.160 30.080 14.680 36.290 ; 
            RECT 34.920 30.080 35.440 36.290 ; 
            RECT 35.430 30.080 35.950 36.290 ; 
            RECT 56.190 30.080 56.710 36.290 ; 
            RECT 56.700 30.080 57.220 36.290 ; 
            RECT 77.460 30.080 77.980 36.290 ; 
            RECT 14.160 36.800 14.680 43.010 ; 
            RECT 34.920 36.800 35.440 43.010 ; 
            RECT 35.430 36.800 35.950 43.010 ; 
            RECT 56.190 36.800 56.710 43.010 ; 
            RECT 56.700 36.800 57.220 43.010 ; 
            RECT 77.460 36.800 77.980 43.010 ; 
            RECT 14.160 43.520 14.680 49.730 ; 
            RECT 34.920 43.520 35.440 49.730 ; 
            RECT 35.430 43.520 35.950 49.730 ; 
            RECT 56.190 43.520 56.710 49.730 ; 
            RECT 56.700 43.520 57.220 49.730 ; 
            RECT 77.460 43.520 77.980 49.730 ; 
            RECT 14.160 50.240 14.680 56.450 ; 
            RECT 34.920 50.240 35.440 56.450 ; 
            RECT 35.430 50.240 35.950 56.450 ; 
            RECT 56.190 50.240 56.710 56.450 ; 
            RECT 56.700 50.240 57.220 56.450 ; 
            RECT 77.460 50.240 77.980 56.450 ; 
            RECT 14.160 56.960 14.680 63.170 ; 
            RECT 34.920 56.960 35.440 63.170 ; 
            RECT 35.430 56.960 35.950 63.170 ; 
            RECT 56.190 56.960 56.710 63.170 ; 
            RECT 56.700 56.960 57.220 63.170 ; 
            RECT 77.460 56.960 77.980 63.170 ; 
            RECT 14.160 63.680 14.680 69.890 ; 
            RECT 34.920 63.680 35.440 69.890 ; 
            RECT 35.430 63.680 35.950 69.890 ; 
            RECT 56.190 63.680 56.710 69.890 ; 
            RECT 56.700 63.680 57.220 69.890 ; 
            RECT 77.460 63.680 77.980 69.890 ; 
            RECT 14.160 70.400 14.680 76.610 ; 
            RECT 34.920 70.400 35.440 76.610 ; 
            RECT 35.430 70.400 35.950 76.610 ; 
            RECT 56.190 70.400 56.710 76.610 ; 
            RECT 56.700 70.400 57.220 76.610 ; 
            RECT 77.460 70.400 77.980 76.610 ; 
            RECT 14.160 3.200 14.680 9.410 ; 
            RECT 24.540 3.200 25.060 9.410 ; 
            RECT 34.920 3.200 35.440 9.410 ; 
            RECT 14.160 4.110 14.680 9.900 ; 
            RECT 14.160 9.280 34.980 9.900 ; 
            RECT 35.430 3.200 35.950 9.410 ; 
            RECT 45.810 3.200 46.330 9.410 ; 
            RECT 56.190 3.200 56.710 9.410 ; 
            RECT 35.430 4.110 35.950 9.900 ; 
            RECT 35.430 9.280 56.250 9.900 ; 
            RECT 56.700 3.200 57.220 9.410 ; 
            RECT 67.080 3.200 67.600 9.410 ; 
            RECT 77.460 3.200 77.980 9.410 ; 
            RECT 56.700 4.110 57.220 9.900 ; 
            RECT 56.700 9.280 77.520 9.900 ; 
            RECT 14.160 77.120 14.680 83.330 ; 
            RECT 24.540 77.120 25.060 83.330 ; 
            RECT 34.920 77.120 35.440 83.330 ; 
            RECT 14.160 78.030 14.680 83.820 ; 
            RECT 14.160 83.200 34.980 83.820 ; 
            RECT 35.430 77.120 35.950 83.330 ; 
            RECT 45.810 77.120 46.330 83.330 ; 
            RECT 56.190 77.120 56.710 83.330 ; 
            RECT 35.430 78.030 35.950 83.820 ; 
            RECT 35.430 83.200 56.250 83.820 ; 
            RECT 56.700 77.120 57.220 83.330 ; 
            RECT 67.080 77.120 67.600 83.330 ; 
            RECT 77.460 77.120 77.980 83.330 ; 
            RECT 56.700 78.030 57.220 83.820 ; 
            RECT 56.700 83.200 77.520 83.820 ; 
            RECT 3.270 3.200 3.790 9.410 ; 
            RECT 13.650 3.200 14.170 9.410 ; 
            RECT 3.270 4.110 3.790 9.900 ; 
            RECT 3.270 9.280 13.710 9.900 ; 
            RECT 77.970 3.200 78.490 9.410 ; 
            RECT 88.350 3.200 88.870 9.410 ; 
            RECT 88.350 4.110 88.870 9.900 ; 
            RECT 78.430 9.280 88.870 9.900 ; 
            RECT 3.270 9.920 3.790 16.130 ; 
            RECT 13.650 9.920 14.170 16.130 ; 
            RECT 3.270 10.830 3.790 16.620 ; 
            RECT 3.270 16.000 13.710 16.620 ; 
            RECT 77.970 9.920 78.490 16.130 ; 
            RECT 88.350 9.920 88.870 16.130 ; 
            RECT 88.350 10.830 88.870 16.620 ; 
            RECT 78.430 16.000 88.870 16.620 ; 
            RECT 3.270 16.640 3.790 22.850 ; 
            RECT 13.650 16.640 14.170 22.850 ; 
            RECT 3.270 17.550 3.790 23.340 ; 
            RECT 3.270 22.720 13.710 23.340 ; 
            RECT 77.970 16.640 78.490 22.850 ; 
            RECT 88.350 16.640 88.870 22.850 ; 
            RECT 88.350 17.550 88.870 23.340 ; 
            RECT 78.430 22.720 88.870 23.340 ; 
            RECT 3.270 23.360 3.790 29.570 ; 
            RECT 13.650 23.360 14.170 29.570 ; 
            RECT 3.270 24.270 3.790 30.060 ; 
            RECT 3.270 29.440 13.710 30.060 ; 
            RECT 77.970 23.360 78.490 29.570 ; 
            RECT 88.350 23.360 88.870 29.570 ; 
            RECT 88.350 24.270 88.870 30.060 ; 
            RECT 78.430 29.440 88.870 30.060 ; 
            RECT 3.270 30.080 3.790 36.290 ; 
            RECT 13.650 30.080 14.170 36.290 ; 
            RECT 3.270 30.990 3.790 36.780 ; 
            RECT 3.270 36.160 13.710 36.780 ; 
            RECT 77.970 30.080 78.490 36.290 ; 
            RECT 88.350 30.080 88.870 36.290 ; 
            RECT 88.350 30.990 88.870 36.780 ; 
            RECT 78.430 36.160 88.870 36.780 ; 
            RECT 3.270 36.800 3.790 43.010 ; 
            RECT 13.650 36.800 14.170 43.010 ; 
            RECT 3.270 37.710 3.790 43.500 ; 
            RECT 3.270 42.880 13.710 43.500 ; 
            RECT 77.970 36.800 78.490 43.010 ; 
            RECT 88.350 36.800 88.870 43.010 ; 
            RECT 88.350 37.710 88.870 43.500 ; 
            RECT 78.430 42.880 88.870 43.500 ; 
            RECT 3.270 43.520 3.790 49.730 ; 
            RECT 13.650 43.520 14.170 49.730 ; 
            RECT 3.270 44.430 3.790 50.220 ; 
            RECT 3.270 49.600 13.710 50.220 ; 
            RECT 77.970 43.520 78.490 49.730 ; 
            RECT 88.350 43.520 88.870 49.730 ; 
            RECT 88.350 44.430 88.870 50.220 ; 
            RECT 78.430 49.600 88.870 50.220 ; 
            RECT 3.270 50.240 3.790 56.450 ; 
            RECT 13.650 50.240 14.170 56.450 ; 
            RECT 3.270 51.150 3.790 56.940 ; 
            RECT 3.270 56.320 13.710 56.940 ; 
            RECT 77.970 50.240 78.490 56.450 ; 
            RECT 88.350 50.240 88.870 56.450 ; 
            RECT 88.350 51.150 88.870 56.940 ; 
            RECT 78.430 56.320 88.870 56.940 ; 
            RECT 3.270 56.960 3.790 63.170 ; 
            RECT 13.650 56.960 14.170 63.170 ; 
            RECT 3.270 57.870 3.790 63.660 ; 
            RECT 3.270 63.040 13.710 63.660 ; 
            RECT 77.970 56.960 78.490 63.170 ; 
            RECT 88.350 56.960 88.870 63.170 ; 
            RECT 88.350 57.870 88.870 63.660 ; 
            RECT 78.430 63.040 88.870 63.660 ; 
            RECT 3.270 63.680 3.790 69.890 ; 
            RECT 13.650 63.680 14.170 69.890 ; 
            RECT 3.270 64.590 3.790 70.380 ; 
            RECT 3.270 69.760 13.710 70.380 ; 
            RECT 77.970 63.680 78.490 69.890 ; 
            RECT 88.350 63.680 88.870 69.890 ; 
            RECT 88.350 64.590 88.870 70.380 ; 
            RECT 78.430 69.760 88.870 70.380 ; 
            RECT 3.270 70.400 3.790 76.610 ; 
            RECT 13.650 70.400 14.170 76.610 ; 
            RECT 3.270 71.310 3.790 77.100 ; 
            RECT 3.270 76.480 13.710 77.100 ; 
            RECT 77.970 70.400 78.490 76.610 ; 
            RECT 88.350 70.400 88.870 76.610 ; 
            RECT 88.350 71.310 88.870 77.100 ; 
            RECT 78.430 76.480 88.870 77.100 ; 
            RECT 3.270 77.120 3.790 83.330 ; 
            RECT 13.650 77.120 14.170 83.330 ; 
            RECT 3.270 78.030 3.790 83.820 ; 
            RECT 3.270 83.200 13.710 83.820 ; 
            RECT 77.970 77.120 78.490 83.330 ; 
            RECT 88.350 77.120 88.870 83.330 ; 
            RECT 88.350 78.030 88.870 83.820 ; 
            RECT 78.430 83.200 88.870 83.820 ; 
            RECT 14.620 16.000 77.520 16.620 ; 
            RECT 14.620 15.940 15.360 16.680 ; 
            RECT 14.620 22.720 77.520 23.340 ; 
            RECT 14.620 22.660 15.360 23.400 ; 
            RECT 14.620 29.440 77.520 30.060 ; 
            RECT 14.620 29.380 15.360 30.120 ; 
            RECT 14.620 36.160 77.520 36.780 ; 
            RECT 14.620 36.100 15.360 36.840 ; 
            RECT 14.620 42.880 77.520 43.500 ; 
            RECT 14.620 42.820 15.360 43.560 ; 
            RECT 14.620 49.600 77.520 50.220 ; 
            RECT 14.620 49.540 15.360 50.280 ; 
            RECT 14.620 56.320 77.520 56.940 ; 
            RECT 14.620 56.260 15.360 57.000 ; 
            RECT 14.620 63.040 77.520 63.660 ; 
            RECT 14.620 62.980 15.360 63.720 ; 
            RECT 14.620 69.760 77.520 70.380 ; 
            RECT 14.620 69.700 15.360 70.440 ; 
            RECT 14.620 76.480 77.520 77.100 ; 
            RECT 14.620 76.420 15.360 77.160 ; 
            RECT 24.430 12.810 25.170 13.550 ; 
            RECT 45.700 13.410 46.440 14.150 ; 
            RECT 66.970 12.810 67.710 13.550 ; 
            RECT 24.430 20.130 25.170 20.870 ; 
            RECT 45.700 19.530 46.440 20.270 ; 
            RECT 66.970 20.130 67.710 20.870 ; 
            RECT 24.430 26.250 25.170 26.990 ; 
            RECT 45.700 26.250 46.440 26.990 ; 
            RECT 66.970 26.850 67.710 27.590 ; 
            RECT 24.430 32.970 25.170 33.710 ; 
            RECT 45.700 33.570 46.440 34.310 ; 
            RECT 66.970 33.570 67.710 34.310 ; 
            RECT 24.430 40.290 25.170 41.030 ; 
            RECT 45.700 39.690 46.440 40.430 ; 
            RECT 66.970 39.690 67.710 40.430 ; 
            RECT 24.430 47.010 25.170 47.750 ; 
            RECT 45.700 47.010 46.440 47.750 ; 
            RECT 66.970 46.410 67.710 47.150 ; 
            RECT 24.430 53.130 25.170 53.870 ; 
            RECT 45.700 53.130 46.440 53.870 ; 
            RECT 66.970 53.730 67.710 54.470 ; 
            RECT 24.430 59.850 25.170 60.590 ; 
            RECT 45.700 60.450 46.440 61.190 ; 
            RECT 66.970 60.450 67.710 61.190 ; 
            RECT 24.430 66.570 25.170 67.310 ; 
            RECT 45.700 67.170 46.440 67.910 ; 
            RECT 66.970 66.570 67.710 67.310 ; 
            RECT 24.430 73.890 25.170 74.630 ; 
            RECT 45.700 73.290 46.440 74.030 ; 
            RECT 66.970 73.890 67.710 74.630 ; 
            RECT 8.350 3.160 9.090 3.900 ; 
            RECT 8.350 9.880 9.090 10.620 ; 
            RECT 8.350 16.600 9.090 17.340 ; 
            RECT 8.350 23.320 9.090 24.060 ; 
            RECT 8.350 30.040 9.090 30.780 ; 
            RECT 8.350 36.760 9.090 37.500 ; 
            RECT 8.350 43.480 9.090 44.220 ; 
            RECT 8.350 50.200 9.090 50.940 ; 
            RECT 8.350 56.920 9.090 57.660 ; 
            RECT 8.350 63.640 9.090 64.380 ; 
            RECT 8.350 70.360 9.090 71.100 ; 
            RECT 8.350 77.080 9.090 77.820 ; 
            RECT 8.350 1.350 9.090 2.090 ; 
            RECT 8.350 84.670 9.090 85.410 ; 
            RECT 88.990 1.350 89.730 2.090 ; 
            RECT 88.990 84.670 89.730 85.410 ; 
            RECT 90.190 1.350 90.930 2.090 ; 
            RECT 90.190 84.670 90.930 85.410 ; 
            RECT 91.390 1.350 92.130 2.090 ; 
            RECT 91.390 84.670 92.130 85.410 ; 
            RECT 1.390 1.390 92.720 2.050 ; 
            RECT 1.390 84.710 92.720 85.370 ; 
            RECT 1.390 1.690 2.050 85.070 ; 
            RECT 92.060 1.690 92.720 85.070 ; 
        LAYER Metal2 ;
            RECT 14.590 15.910 15.390 16.710 ; 
            RECT 14.590 22.630 15.390 23.430 ; 
            RECT 14.590 29.350 15.390 30.150 ; 
            RECT 14.590 36.070 15.390 36.870 ; 
            RECT 14.590 42.790 15.390 43.590 ; 
            RECT 14.590 49.510 15.390 50.310 ; 
            RECT 14.590 56.230 15.390 57.030 ; 
            RECT 14.590 62.950 15.390 63.750 ; 
            RECT 14.590 69.670 15.390 70.470 ; 
            RECT 14.590 76.390 15.390 77.190 ; 
            RECT 24.400 12.780 25.200 13.580 ; 
            RECT 45.670 13.380 46.470 14.180 ; 
            RECT 66.940 12.780 67.740 13.580 ; 
            RECT 24.400 20.100 25.200 20.900 ; 
            RECT 45.670 19.500 46.470 20.300 ; 
            RECT 66.940 20.100 67.740 20.900 ; 
            RECT 24.400 26.220 25.200 27.020 ; 
            RECT 45.670 26.220 46.470 27.020 ; 
            RECT 66.940 26.820 67.740 27.620 ; 
            RECT 24.400 32.940 25.200 33.740 ; 
            RECT 45.670 33.540 46.470 34.340 ; 
            RECT 66.940 33.540 67.740 34.340 ; 
            RECT 24.400 40.260 25.200 41.060 ; 
            RECT 45.670 39.660 46.470 40.460 ; 
            RECT 66.940 39.660 67.740 40.460 ; 
            RECT 24.400 46.980 25.200 47.780 ; 
            RECT 45.670 46.980 46.470 47.780 ; 
            RECT 66.940 46.380 67.740 47.180 ; 
            RECT 24.400 53.100 25.200 53.900 ; 
            RECT 45.670 53.100 46.470 53.900 ; 
            RECT 66.940 53.700 67.740 54.500 ; 
            RECT 24.400 59.820 25.200 60.620 ; 
            RECT 45.670 60.420 46.470 61.220 ; 
            RECT 66.940 60.420 67.740 61.220 ; 
            RECT 24.400 66.540 25.200 67.340 ; 
            RECT 45.670 67.140 46.470 67.940 ; 
            RECT 66.940 66.540 67.740 67.340 ; 
            RECT 24.400 73.860 25.200 74.660 ; 
            RECT 45.670 73.260 46.470 74.060 ; 
            RECT 66.940 73.860 67.740 74.660 ; 
            RECT 24.440 13.420 91.520 14.140 ; 
            RECT 89.560 13.380 90.360 14.180 ; 
            RECT 24.440 12.820 91.520 13.540 ; 
            RECT 90.760 12.780 91.560 13.580 ; 
            RECT 24.440 19.540 91.520 20.260 ; 
            RECT 89.560 19.500 90.360 20.300 ; 
            RECT 24.440 20.140 91.520 20.860 ; 
            RECT 90.760 20.100 91.560 20.900 ; 
            RECT 24.440 26.860 91.520 27.580 ; 
            RECT 89.560 26.820 90.360 27.620 ; 
            RECT 24.440 26.260 91.520 26.980 ; 
            RECT 90.760 26.220 91.560 27.020 ; 
            RECT 24.440 32.980 91.520 33.700 ; 
            RECT 89.560 32.940 90.360 33.740 ; 
            RECT 24.440 33.580 91.520 34.300 ; 
            RECT 90.760 33.540 91.560 34.340 ; 
            RECT 24.440 40.300 91.520 41.020 ; 
            RECT 89.560 40.260 90.360 41.060 ; 
            RECT 24.440 39.700 91.520 40.420 ; 
            RECT 90.760 39.660 91.560 40.460 ; 
            RECT 24.440 46.420 91.520 47.140 ; 
            RECT 89.560 46.380 90.360 47.180 ; 
            RECT 24.440 47.020 91.520 47.740 ; 
            RECT 90.760 46.980 91.560 47.780 ; 
            RECT 24.440 53.740 91.520 54.460 ; 
            RECT 89.560 53.700 90.360 54.500 ; 
            RECT 24.440 53.140 91.520 53.860 ; 
            RECT 90.760 53.100 91.560 53.900 ; 
            RECT 24.440 59.860 91.520 60.580 ; 
            RECT 89.560 59.820 90.360 60.620 ; 
            RECT 24.440 60.460 91.520 61.180 ; 
            RECT 90.760 60.420 91.560 61.220 ; 
            RECT 24.440 67.180 91.520 67.900 ; 
            RECT 89.560 67.140 90.360 67.940 ; 
            RECT 24.440 66.580 91.520 67.300 ; 
            RECT 90.760 66.540 91.560 67.340 ; 
            RECT 24.440 73.300 91.520 74.020 ; 
            RECT 89.560 73.260 90.360 74.060 ; 
            RECT 24.440 73.900 91.520 74.620 ; 
            RECT 90.760 73.860 91.560 74.660 ; 
            RECT 8.530 3.340 8.910 3.720 ; 
            RECT 8.530 10.060 8.910 10.440 ; 
            RECT 8.530 16.780 8.910 17.160 ; 
            RECT 8.530 23.500 8.910 23.880 ; 
            RECT 8.530 30.220 8.910 30.600 ; 
            RECT 8.530 36.940 8.910 37.320 ; 
            RECT 8.530 43.660 8.910 44.040 ; 
            RECT 8.530 50.380 8.910 50.760 ; 
            RECT 8.530 57.100 8.910 57.480 ; 
            RECT 8.530 63.820 8.910 64.200 ; 
            RECT 8.530 70.540 8.910 70.920 ; 
            RECT 8.530 77.260 8.910 77.640 ; 
            RECT 8.530 1.530 8.910 1.910 ; 
            RECT 8.530 84.850 8.910 85.230 ; 
            RECT 8.570 1.720 8.870 86.360 ; 
            RECT 88.960 1.320 89.760 2.120 ; 
            RECT 88.960 84.640 89.760 85.440 ; 
            RECT 90.160 1.320 90.960 2.120 ; 
            RECT 90.160 84.640 90.960 85.440 ; 
            RECT 91.360 1.320 92.160 2.120 ; 
            RECT 91.360 84.640 92.160 85.440 ; 
        LAYER Metal3 ;
            RECT 14.800 16.120 15.180 16.500 ; 
            RECT 14.800 22.840 15.180 23.220 ; 
            RECT 14.800 29.560 15.180 29.940 ; 
            RECT 14.800 36.280 15.180 36.660 ; 
            RECT 14.800 43.000 15.180 43.380 ; 
            RECT 14.800 49.720 15.180 50.100 ; 
            RECT 14.800 56.440 15.180 56.820 ; 
            RECT 14.800 63.160 15.180 63.540 ; 
            RECT 14.800 69.880 15.180 70.260 ; 
            RECT 14.800 76.600 15.180 76.980 ; 
            RECT 89.770 13.590 90.150 13.970 ; 
            RECT 90.970 12.990 91.350 13.370 ; 
            RECT 89.770 19.710 90.150 20.090 ; 
            RECT 90.970 20.310 91.350 20.690 ; 
            RECT 89.770 27.030 90.150 27.410 ; 
            RECT 90.970 26.430 91.350 26.810 ; 
            RECT 89.770 33.150 90.150 33.530 ; 
            RECT 90.970 33.750 91.350 34.130 ; 
            RECT 89.770 40.470 90.150 40.850 ; 
            RECT 90.970 39.870 91.350 40.250 ; 
            RECT 89.770 46.590 90.150 46.970 ; 
            RECT 90.970 47.190 91.350 47.570 ; 
            RECT 89.770 53.910 90.150 54.290 ; 
            RECT 90.970 53.310 91.350 53.690 ; 
            RECT 89.770 60.030 90.150 60.410 ; 
            RECT 90.970 60.630 91.350 61.010 ; 
            RECT 89.770 67.350 90.150 67.730 ; 
            RECT 90.970 66.750 91.350 67.130 ; 
            RECT 89.770 73.470 90.150 73.850 ; 
            RECT 90.970 74.070 91.350 74.450 ; 
            RECT 88.960 1.320 89.760 2.120 ; 
            RECT 88.960 84.640 89.760 85.440 ; 
            RECT 89.000 1.510 89.720 85.250 ; 
            RECT 90.160 1.320 90.960 2.120 ; 
            RECT 90.160 84.640 90.960 85.440 ; 
            RECT 90.200 1.510 90.920 85.250 ; 
            RECT 91.360 1.320 92.160 2.120 ; 
            RECT 91.360 84.640 92.160 85.440 ; 
            RECT 91.400 1.510 92.120 85.250 ; 
            RECT 14.840 16.310 15.140 86.360 ; 
            RECT 89.810 13.630 90.110 86.360 ; 
            RECT 91.010 13.030 91.310 86.360 ; 
    END 
END output_mirror 
END LIBRARY 

