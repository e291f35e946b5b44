VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO npath_gm
  CLASS BLOCK ;
  FOREIGN npath_gm 0 0 ;
  ORIGIN 0 0 ;
  SIZE 242.400 BY 298.400 ;
  SYMMETRY X Y ;
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 4.000 0.200 8.000 2.300 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 234.400 0.200 238.400 2.300 ;
    END
  END INN
  PIN OUTP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 10.690 88.690 14.690 92.690 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 227.710 88.690 231.710 92.690 ;
    END
  END OUTN
  PIN LO0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 118.350 297.200 118.650 298.400 ;
    END
  END LO0
  PIN LO1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 120.150 297.200 120.450 298.400 ;
    END
  END LO1
  PIN LO2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 121.950 297.200 122.250 298.400 ;
    END
  END LO2
  PIN LO3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 123.750 297.200 124.050 298.400 ;
    END
  END LO3
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 158.500 0.000 161.500 2.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 86.000 0.000 89.000 2.000 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 48.420 4.180 49.380 4.480 ;
      RECT 52.800 4.200 53.260 4.460 ;
      RECT 56.660 4.200 57.120 4.460 ;
      RECT 60.520 4.200 60.980 4.460 ;
      RECT 64.400 4.200 64.860 4.460 ;
      RECT 68.300 4.200 68.760 4.460 ;
      RECT 72.200 4.200 72.660 4.460 ;
      RECT 76.100 4.200 76.560 4.460 ;
      RECT 80.000 4.200 80.460 4.460 ;
      RECT 95.250 8.050 96.020 9.010 ;
      RECT 100.120 8.050 100.890 9.010 ;
      RECT 104.990 8.050 108.770 9.010 ;
      RECT 112.870 8.050 114.010 9.010 ;
      RECT 118.110 8.050 118.880 9.010 ;
      RECT 122.980 8.050 124.120 9.010 ;
      RECT 182.590 8.050 194.150 9.010 ;
      RECT 48.420 8.240 49.380 8.540 ;
      RECT 80.000 8.760 80.460 9.020 ;
      RECT 95.265 9.390 95.495 9.790 ;
      RECT 95.810 9.430 95.970 10.030 ;
      RECT 100.145 9.430 100.355 11.310 ;
      RECT 100.680 9.430 100.840 11.550 ;
      RECT 105.015 9.430 105.225 11.310 ;
      RECT 105.920 9.430 106.080 11.550 ;
      RECT 106.775 9.430 106.985 11.310 ;
      RECT 107.680 9.430 107.840 11.550 ;
      RECT 108.535 9.430 108.745 11.310 ;
      RECT 112.895 9.430 113.105 11.310 ;
      RECT 113.800 9.430 113.960 11.550 ;
      RECT 118.160 9.430 118.320 16.310 ;
      RECT 118.670 9.430 118.830 18.550 ;
      RECT 123.005 9.430 123.215 10.310 ;
      RECT 123.910 9.430 124.070 10.550 ;
      RECT 183.355 9.430 183.565 10.500 ;
      RECT 184.235 9.430 184.445 10.500 ;
      RECT 185.115 9.430 185.325 10.500 ;
      RECT 186.020 9.430 186.180 13.360 ;
      RECT 186.875 9.430 187.085 10.500 ;
      RECT 187.780 9.430 187.940 12.050 ;
      RECT 188.635 9.430 188.845 10.500 ;
      RECT 189.540 9.430 189.700 12.050 ;
      RECT 190.395 9.430 190.605 10.500 ;
      RECT 191.300 9.430 191.460 13.360 ;
      RECT 192.155 9.430 192.365 10.500 ;
      RECT 193.035 9.430 193.245 10.500 ;
      RECT 193.915 9.430 194.125 10.500 ;
      RECT 95.300 9.790 95.460 10.430 ;
      RECT 95.775 10.030 96.005 10.430 ;
      RECT 123.030 10.310 123.190 11.430 ;
      RECT 183.380 10.500 183.540 14.430 ;
      RECT 184.260 10.500 184.420 14.430 ;
      RECT 185.140 10.500 185.300 14.430 ;
      RECT 186.900 10.500 187.060 14.430 ;
      RECT 188.660 10.500 188.820 14.430 ;
      RECT 190.420 10.500 190.580 14.430 ;
      RECT 192.180 10.500 192.340 14.430 ;
      RECT 193.060 10.500 193.220 14.430 ;
      RECT 193.940 10.500 194.100 14.430 ;
      RECT 123.885 10.550 124.095 11.430 ;
      RECT 95.230 10.670 96.040 10.930 ;
      RECT 100.170 11.310 100.330 13.430 ;
      RECT 105.040 11.310 105.200 13.430 ;
      RECT 106.800 11.310 106.960 13.430 ;
      RECT 108.560 11.310 108.720 13.430 ;
      RECT 112.920 11.310 113.080 13.430 ;
      RECT 100.655 11.550 100.865 13.430 ;
      RECT 105.895 11.550 106.105 13.430 ;
      RECT 107.655 11.550 107.865 13.430 ;
      RECT 113.775 11.550 113.985 13.430 ;
      RECT 122.960 11.670 124.140 11.930 ;
      RECT 187.755 12.050 187.965 13.120 ;
      RECT 189.515 12.050 189.725 13.120 ;
      RECT 64.400 12.760 64.860 13.020 ;
      RECT 68.300 12.760 68.760 13.020 ;
      RECT 187.780 13.120 187.940 14.430 ;
      RECT 189.540 13.120 189.700 14.430 ;
      RECT 185.995 13.360 186.205 14.430 ;
      RECT 191.275 13.360 191.485 14.430 ;
      RECT 100.100 13.670 100.910 13.930 ;
      RECT 104.970 13.670 108.790 13.930 ;
      RECT 112.850 13.670 114.030 13.930 ;
      RECT 183.310 14.670 194.170 14.930 ;
      RECT 183.310 15.170 194.170 15.430 ;
      RECT 183.310 15.670 194.170 15.930 ;
      RECT 72.200 16.260 72.660 16.520 ;
      RECT 118.135 16.310 118.345 18.310 ;
      RECT 118.160 18.310 118.320 27.430 ;
      RECT 118.645 18.550 118.855 20.550 ;
      RECT 118.670 20.550 118.830 27.430 ;
      RECT 76.100 26.760 76.560 27.020 ;
      RECT 118.090 27.670 118.900 27.930 ;
      RECT 52.800 27.935 53.260 28.195 ;
      RECT 56.660 27.935 57.120 28.195 ;
      RECT 60.520 27.935 60.980 28.195 ;
      RECT 109.245 29.330 133.125 30.290 ;
      RECT 134.835 29.330 145.475 30.290 ;
      RECT 147.185 29.330 148.025 30.290 ;
      RECT 149.735 29.330 151.755 30.290 ;
      RECT 153.465 29.330 155.485 30.290 ;
      RECT 134.850 30.600 135.080 31.000 ;
      RECT 147.200 30.600 147.430 31.000 ;
      RECT 110.035 30.710 110.195 32.110 ;
      RECT 110.915 30.710 111.075 32.110 ;
      RECT 111.795 30.710 111.955 32.110 ;
      RECT 112.675 30.710 112.835 43.310 ;
      RECT 113.555 30.710 113.715 32.110 ;
      RECT 114.435 30.710 114.595 41.070 ;
      RECT 115.315 30.710 115.475 32.110 ;
      RECT 116.195 30.710 116.355 38.830 ;
      RECT 117.075 30.710 117.235 32.110 ;
      RECT 117.955 30.710 118.115 36.590 ;
      RECT 118.835 30.710 118.995 32.110 ;
      RECT 119.715 30.710 119.875 36.590 ;
      RECT 120.595 30.710 120.755 32.110 ;
      RECT 121.475 30.710 121.635 38.830 ;
      RECT 122.355 30.710 122.515 32.110 ;
      RECT 123.235 30.710 123.395 36.590 ;
      RECT 124.115 30.710 124.275 32.110 ;
      RECT 124.995 30.710 125.155 36.590 ;
      RECT 125.875 30.710 126.035 32.110 ;
      RECT 126.755 30.710 126.915 38.830 ;
      RECT 127.635 30.710 127.795 32.110 ;
      RECT 128.515 30.710 128.675 41.070 ;
      RECT 129.395 30.710 129.555 32.110 ;
      RECT 130.275 30.710 130.435 43.310 ;
      RECT 131.155 30.710 131.315 32.110 ;
      RECT 132.035 30.710 132.195 32.110 ;
      RECT 132.915 30.710 133.075 32.110 ;
      RECT 149.785 30.710 149.945 32.590 ;
      RECT 150.665 30.710 150.825 34.830 ;
      RECT 151.545 30.710 151.705 32.590 ;
      RECT 153.515 30.710 153.675 32.590 ;
      RECT 154.395 30.710 154.555 34.830 ;
      RECT 155.275 30.710 155.435 32.590 ;
      RECT 147.815 30.920 147.975 31.240 ;
      RECT 134.885 31.000 135.045 31.640 ;
      RECT 147.235 31.000 147.395 31.640 ;
      RECT 145.230 31.240 145.460 31.640 ;
      RECT 147.780 31.240 148.010 31.640 ;
      RECT 134.815 31.880 145.495 32.140 ;
      RECT 147.165 31.880 148.045 32.140 ;
      RECT 110.010 32.110 110.220 34.110 ;
      RECT 110.890 32.110 111.100 34.110 ;
      RECT 111.770 32.110 111.980 34.110 ;
      RECT 113.530 32.110 113.740 34.110 ;
      RECT 115.290 32.110 115.500 34.110 ;
      RECT 117.050 32.110 117.260 34.110 ;
      RECT 118.810 32.110 119.020 34.110 ;
      RECT 120.570 32.110 120.780 34.110 ;
      RECT 122.330 32.110 122.540 34.110 ;
      RECT 124.090 32.110 124.300 34.110 ;
      RECT 125.850 32.110 126.060 34.110 ;
      RECT 127.610 32.110 127.820 34.110 ;
      RECT 129.370 32.110 129.580 34.110 ;
      RECT 131.130 32.110 131.340 34.110 ;
      RECT 132.010 32.110 132.220 34.110 ;
      RECT 132.890 32.110 133.100 34.110 ;
      RECT 149.760 32.590 149.970 34.590 ;
      RECT 151.520 32.590 151.730 34.590 ;
      RECT 153.490 32.590 153.700 34.590 ;
      RECT 155.250 32.590 155.460 34.590 ;
      RECT 110.035 34.110 110.195 46.710 ;
      RECT 110.915 34.110 111.075 46.710 ;
      RECT 111.795 34.110 111.955 46.710 ;
      RECT 113.555 34.110 113.715 46.710 ;
      RECT 115.315 34.110 115.475 46.710 ;
      RECT 117.075 34.110 117.235 46.710 ;
      RECT 118.835 34.110 118.995 46.710 ;
      RECT 120.595 34.110 120.755 46.710 ;
      RECT 122.355 34.110 122.515 46.710 ;
      RECT 124.115 34.110 124.275 46.710 ;
      RECT 125.875 34.110 126.035 46.710 ;
      RECT 127.635 34.110 127.795 46.710 ;
      RECT 129.395 34.110 129.555 46.710 ;
      RECT 131.155 34.110 131.315 46.710 ;
      RECT 132.035 34.110 132.195 46.710 ;
      RECT 132.915 34.110 133.075 46.710 ;
      RECT 149.785 34.590 149.945 38.710 ;
      RECT 151.545 34.590 151.705 38.710 ;
      RECT 153.515 34.590 153.675 38.710 ;
      RECT 155.275 34.590 155.435 38.710 ;
      RECT 150.640 34.830 150.850 36.830 ;
      RECT 154.370 34.830 154.580 36.830 ;
      RECT 117.930 36.590 118.140 38.590 ;
      RECT 119.690 36.590 119.900 38.590 ;
      RECT 123.210 36.590 123.420 38.590 ;
      RECT 124.970 36.590 125.180 38.590 ;
      RECT 150.665 36.830 150.825 38.710 ;
      RECT 154.395 36.830 154.555 38.710 ;
      RECT 117.955 38.590 118.115 46.710 ;
      RECT 119.715 38.590 119.875 46.710 ;
      RECT 123.235 38.590 123.395 46.710 ;
      RECT 124.995 38.590 125.155 46.710 ;
      RECT 116.170 38.830 116.380 40.830 ;
      RECT 121.450 38.830 121.660 40.830 ;
      RECT 126.730 38.830 126.940 40.830 ;
      RECT 149.715 38.950 151.775 39.210 ;
      RECT 153.445 38.950 155.505 39.210 ;
      RECT 116.195 40.830 116.355 46.710 ;
      RECT 121.475 40.830 121.635 46.710 ;
      RECT 126.755 40.830 126.915 46.710 ;
      RECT 114.410 41.070 114.620 43.070 ;
      RECT 128.490 41.070 128.700 43.070 ;
      RECT 114.435 43.070 114.595 46.710 ;
      RECT 128.515 43.070 128.675 46.710 ;
      RECT 112.650 43.310 112.860 45.310 ;
      RECT 130.250 43.310 130.460 45.310 ;
      RECT 112.675 45.310 112.835 46.710 ;
      RECT 130.275 45.310 130.435 46.710 ;
      RECT 109.965 46.950 133.145 47.210 ;
      RECT 109.965 47.450 133.145 47.710 ;
      RECT 109.965 47.950 133.145 48.210 ;
      RECT 109.965 48.450 133.145 48.710 ;
      RECT 109.965 48.950 133.145 49.210 ;
      RECT 93.760 59.020 145.650 59.980 ;
      RECT 93.760 59.980 94.720 114.200 ;
      RECT 144.690 59.980 145.650 114.200 ;
      RECT 103.060 60.550 106.380 61.510 ;
      RECT 109.480 60.550 132.920 61.510 ;
      RECT 136.020 60.550 139.340 61.510 ;
      RECT 103.110 61.930 103.270 69.810 ;
      RECT 103.620 61.930 103.780 72.050 ;
      RECT 104.130 61.930 104.290 69.810 ;
      RECT 104.640 61.930 104.800 72.050 ;
      RECT 105.150 61.930 105.310 69.810 ;
      RECT 105.660 61.930 105.820 72.050 ;
      RECT 106.170 61.930 106.330 69.810 ;
      RECT 110.270 61.930 110.430 66.570 ;
      RECT 110.780 61.930 110.940 66.570 ;
      RECT 111.290 61.930 111.450 66.570 ;
      RECT 111.800 61.930 111.960 73.290 ;
      RECT 112.310 61.930 112.470 66.570 ;
      RECT 112.820 61.930 112.980 71.050 ;
      RECT 113.330 61.930 113.490 66.570 ;
      RECT 113.840 61.930 114.000 71.050 ;
      RECT 114.350 61.930 114.510 66.570 ;
      RECT 114.860 61.930 115.020 73.290 ;
      RECT 115.370 61.930 115.530 66.570 ;
      RECT 115.880 61.930 116.040 73.290 ;
      RECT 116.390 61.930 116.550 66.570 ;
      RECT 116.900 61.930 117.060 71.050 ;
      RECT 117.410 61.930 117.570 66.570 ;
      RECT 117.920 61.930 118.080 71.050 ;
      RECT 118.430 61.930 118.590 66.570 ;
      RECT 118.940 61.930 119.100 73.290 ;
      RECT 119.450 61.930 119.610 66.570 ;
      RECT 119.960 61.930 120.120 73.290 ;
      RECT 120.470 61.930 120.630 66.570 ;
      RECT 120.980 61.930 121.140 71.050 ;
      RECT 121.490 61.930 121.650 66.570 ;
      RECT 122.000 61.930 122.160 71.050 ;
      RECT 122.510 61.930 122.670 66.570 ;
      RECT 123.020 61.930 123.180 73.290 ;
      RECT 123.530 61.930 123.690 66.570 ;
      RECT 124.040 61.930 124.200 73.290 ;
      RECT 124.550 61.930 124.710 66.570 ;
      RECT 125.060 61.930 125.220 71.050 ;
      RECT 125.570 61.930 125.730 66.570 ;
      RECT 126.080 61.930 126.240 71.050 ;
      RECT 126.590 61.930 126.750 66.570 ;
      RECT 127.100 61.930 127.260 73.290 ;
      RECT 127.610 61.930 127.770 66.570 ;
      RECT 128.120 61.930 128.280 73.290 ;
      RECT 128.630 61.930 128.790 66.570 ;
      RECT 129.140 61.930 129.300 71.050 ;
      RECT 129.650 61.930 129.810 66.570 ;
      RECT 130.160 61.930 130.320 71.050 ;
      RECT 130.670 61.930 130.830 66.570 ;
      RECT 131.180 61.930 131.340 73.290 ;
      RECT 131.690 61.930 131.850 66.570 ;
      RECT 132.200 61.930 132.360 66.570 ;
      RECT 132.710 61.930 132.870 66.570 ;
      RECT 136.070 61.930 136.230 69.810 ;
      RECT 136.580 61.930 136.740 72.050 ;
      RECT 137.090 61.930 137.250 69.810 ;
      RECT 137.600 61.930 137.760 72.050 ;
      RECT 138.110 61.930 138.270 69.810 ;
      RECT 138.620 61.930 138.780 72.050 ;
      RECT 139.130 61.930 139.290 69.810 ;
      RECT 99.190 62.550 99.960 63.510 ;
      RECT 95.460 62.680 95.920 62.980 ;
      RECT 99.240 63.930 99.400 71.810 ;
      RECT 99.750 63.930 99.910 74.050 ;
      RECT 110.245 66.570 110.455 68.570 ;
      RECT 110.755 66.570 110.965 68.570 ;
      RECT 111.265 66.570 111.475 68.570 ;
      RECT 112.285 66.570 112.495 68.570 ;
      RECT 113.305 66.570 113.515 68.570 ;
      RECT 114.325 66.570 114.535 68.570 ;
      RECT 115.345 66.570 115.555 68.570 ;
      RECT 116.365 66.570 116.575 68.570 ;
      RECT 117.385 66.570 117.595 68.570 ;
      RECT 118.405 66.570 118.615 68.570 ;
      RECT 119.425 66.570 119.635 68.570 ;
      RECT 120.445 66.570 120.655 68.570 ;
      RECT 121.465 66.570 121.675 68.570 ;
      RECT 122.485 66.570 122.695 68.570 ;
      RECT 123.505 66.570 123.715 68.570 ;
      RECT 124.525 66.570 124.735 68.570 ;
      RECT 125.545 66.570 125.755 68.570 ;
      RECT 126.565 66.570 126.775 68.570 ;
      RECT 127.585 66.570 127.795 68.570 ;
      RECT 128.605 66.570 128.815 68.570 ;
      RECT 129.625 66.570 129.835 68.570 ;
      RECT 130.645 66.570 130.855 68.570 ;
      RECT 131.665 66.570 131.875 68.570 ;
      RECT 132.175 66.570 132.385 68.570 ;
      RECT 132.685 66.570 132.895 68.570 ;
      RECT 95.460 67.640 95.920 67.940 ;
      RECT 110.270 68.570 110.430 79.930 ;
      RECT 110.780 68.570 110.940 79.930 ;
      RECT 111.290 68.570 111.450 79.930 ;
      RECT 112.310 68.570 112.470 79.930 ;
      RECT 113.330 68.570 113.490 79.930 ;
      RECT 114.350 68.570 114.510 79.930 ;
      RECT 115.370 68.570 115.530 79.930 ;
      RECT 116.390 68.570 116.550 79.930 ;
      RECT 117.410 68.570 117.570 79.930 ;
      RECT 118.430 68.570 118.590 79.930 ;
      RECT 119.450 68.570 119.610 79.930 ;
      RECT 120.470 68.570 120.630 79.930 ;
      RECT 121.490 68.570 121.650 79.930 ;
      RECT 122.510 68.570 122.670 79.930 ;
      RECT 123.530 68.570 123.690 79.930 ;
      RECT 124.550 68.570 124.710 79.930 ;
      RECT 125.570 68.570 125.730 79.930 ;
      RECT 126.590 68.570 126.750 79.930 ;
      RECT 127.610 68.570 127.770 79.930 ;
      RECT 128.630 68.570 128.790 79.930 ;
      RECT 129.650 68.570 129.810 79.930 ;
      RECT 130.670 68.570 130.830 79.930 ;
      RECT 131.690 68.570 131.850 79.930 ;
      RECT 132.200 68.570 132.360 79.930 ;
      RECT 132.710 68.570 132.870 79.930 ;
      RECT 103.085 69.810 103.295 71.810 ;
      RECT 104.105 69.810 104.315 71.810 ;
      RECT 105.125 69.810 105.335 71.810 ;
      RECT 106.145 69.810 106.355 71.810 ;
      RECT 136.045 69.810 136.255 71.810 ;
      RECT 137.065 69.810 137.275 71.810 ;
      RECT 138.085 69.810 138.295 71.810 ;
      RECT 139.105 69.810 139.315 71.810 ;
      RECT 112.795 71.050 113.005 73.050 ;
      RECT 113.815 71.050 114.025 73.050 ;
      RECT 116.875 71.050 117.085 73.050 ;
      RECT 117.895 71.050 118.105 73.050 ;
      RECT 120.955 71.050 121.165 73.050 ;
      RECT 121.975 71.050 122.185 73.050 ;
      RECT 125.035 71.050 125.245 73.050 ;
      RECT 126.055 71.050 126.265 73.050 ;
      RECT 129.115 71.050 129.325 73.050 ;
      RECT 130.135 71.050 130.345 73.050 ;
      RECT 99.215 71.810 99.425 73.810 ;
      RECT 103.110 71.810 103.270 81.930 ;
      RECT 104.130 71.810 104.290 81.930 ;
      RECT 105.150 71.810 105.310 81.930 ;
      RECT 106.170 71.810 106.330 81.930 ;
      RECT 136.070 71.810 136.230 81.930 ;
      RECT 137.090 71.810 137.250 81.930 ;
      RECT 138.110 71.810 138.270 81.930 ;
      RECT 139.130 71.810 139.290 81.930 ;
      RECT 103.595 72.050 103.805 74.050 ;
      RECT 104.615 72.050 104.825 74.050 ;
      RECT 105.635 72.050 105.845 74.050 ;
      RECT 136.555 72.050 136.765 74.050 ;
      RECT 137.575 72.050 137.785 74.050 ;
      RECT 138.595 72.050 138.805 74.050 ;
      RECT 112.820 73.050 112.980 79.930 ;
      RECT 113.840 73.050 114.000 79.930 ;
      RECT 116.900 73.050 117.060 79.930 ;
      RECT 117.920 73.050 118.080 79.930 ;
      RECT 120.980 73.050 121.140 79.930 ;
      RECT 122.000 73.050 122.160 79.930 ;
      RECT 125.060 73.050 125.220 79.930 ;
      RECT 126.080 73.050 126.240 79.930 ;
      RECT 129.140 73.050 129.300 79.930 ;
      RECT 130.160 73.050 130.320 79.930 ;
      RECT 111.775 73.290 111.985 75.290 ;
      RECT 114.835 73.290 115.045 75.290 ;
      RECT 115.855 73.290 116.065 75.290 ;
      RECT 118.915 73.290 119.125 75.290 ;
      RECT 119.935 73.290 120.145 75.290 ;
      RECT 122.995 73.290 123.205 75.290 ;
      RECT 124.015 73.290 124.225 75.290 ;
      RECT 127.075 73.290 127.285 75.290 ;
      RECT 128.095 73.290 128.305 75.290 ;
      RECT 131.155 73.290 131.365 75.290 ;
      RECT 99.240 73.810 99.400 83.930 ;
      RECT 99.725 74.050 99.935 76.050 ;
      RECT 103.620 74.050 103.780 81.930 ;
      RECT 104.640 74.050 104.800 81.930 ;
      RECT 105.660 74.050 105.820 81.930 ;
      RECT 136.580 74.050 136.740 81.930 ;
      RECT 137.600 74.050 137.760 81.930 ;
      RECT 138.620 74.050 138.780 81.930 ;
      RECT 111.800 75.290 111.960 79.930 ;
      RECT 114.860 75.290 115.020 79.930 ;
      RECT 115.880 75.290 116.040 79.930 ;
      RECT 118.940 75.290 119.100 79.930 ;
      RECT 119.960 75.290 120.120 79.930 ;
      RECT 123.020 75.290 123.180 79.930 ;
      RECT 124.040 75.290 124.200 79.930 ;
      RECT 127.100 75.290 127.260 79.930 ;
      RECT 128.120 75.290 128.280 79.930 ;
      RECT 131.180 75.290 131.340 79.930 ;
      RECT 99.750 76.050 99.910 83.930 ;
      RECT 110.200 80.170 132.940 80.430 ;
      RECT 110.200 80.670 132.940 80.930 ;
      RECT 110.200 81.170 132.940 81.430 ;
      RECT 109.480 82.050 132.920 83.010 ;
      RECT 103.040 82.170 106.400 82.430 ;
      RECT 136.000 82.170 139.360 82.430 ;
      RECT 103.060 83.050 106.380 84.010 ;
      RECT 136.020 83.050 139.340 84.010 ;
      RECT 99.170 84.170 99.980 84.430 ;
      RECT 106.250 89.240 108.210 89.540 ;
      RECT 134.190 89.240 136.150 89.540 ;
      RECT 102.350 89.260 102.810 89.520 ;
      RECT 139.590 89.260 140.050 89.520 ;
      RECT 118.365 89.390 124.005 90.350 ;
      RECT 119.155 90.770 119.315 96.410 ;
      RECT 119.735 90.770 119.895 103.130 ;
      RECT 120.315 90.770 120.475 96.410 ;
      RECT 120.895 90.770 121.055 100.890 ;
      RECT 121.475 90.770 121.635 96.410 ;
      RECT 122.055 90.770 122.215 100.890 ;
      RECT 122.635 90.770 122.795 96.410 ;
      RECT 123.215 90.770 123.375 103.130 ;
      RECT 123.795 90.770 123.955 96.410 ;
      RECT 119.130 96.410 119.340 98.410 ;
      RECT 120.290 96.410 120.500 98.410 ;
      RECT 121.450 96.410 121.660 98.410 ;
      RECT 122.610 96.410 122.820 98.410 ;
      RECT 123.770 96.410 123.980 98.410 ;
      RECT 98.450 97.260 98.910 97.520 ;
      RECT 143.490 97.260 143.950 97.520 ;
      RECT 119.155 98.410 119.315 110.770 ;
      RECT 120.315 98.410 120.475 110.770 ;
      RECT 121.475 98.410 121.635 110.770 ;
      RECT 122.635 98.410 122.795 110.770 ;
      RECT 123.795 98.410 123.955 110.770 ;
      RECT 98.450 99.820 98.910 100.080 ;
      RECT 143.490 99.820 143.950 100.080 ;
      RECT 102.350 100.820 102.810 101.080 ;
      RECT 139.590 100.820 140.050 101.080 ;
      RECT 120.870 100.890 121.080 102.890 ;
      RECT 122.030 100.890 122.240 102.890 ;
      RECT 106.250 101.100 108.210 101.400 ;
      RECT 134.190 101.100 136.150 101.400 ;
      RECT 120.895 102.890 121.055 110.770 ;
      RECT 122.055 102.890 122.215 110.770 ;
      RECT 119.710 103.130 119.920 105.130 ;
      RECT 123.190 103.130 123.400 105.130 ;
      RECT 119.735 105.130 119.895 110.770 ;
      RECT 123.215 105.130 123.375 110.770 ;
      RECT 119.085 111.010 124.025 111.270 ;
      RECT 119.085 111.510 124.025 111.770 ;
      RECT 118.365 112.390 124.005 113.350 ;
      RECT 93.760 114.200 145.650 115.160 ;
      RECT 103.640 184.220 116.680 185.180 ;
      RECT 125.720 184.220 138.760 185.180 ;
      RECT 103.640 185.180 104.600 197.670 ;
      RECT 115.720 185.180 116.680 197.670 ;
      RECT 125.720 185.180 126.680 197.670 ;
      RECT 137.800 185.180 138.760 197.670 ;
      RECT 110.070 185.750 115.150 186.710 ;
      RECT 127.250 185.750 132.330 186.710 ;
      RECT 105.340 185.900 105.800 186.160 ;
      RECT 136.600 185.900 137.060 186.160 ;
      RECT 110.860 187.130 111.020 187.140 ;
      RECT 111.370 187.130 111.530 193.990 ;
      RECT 111.880 187.130 112.040 187.140 ;
      RECT 112.390 187.130 112.550 192.620 ;
      RECT 112.900 187.130 113.060 187.140 ;
      RECT 113.410 187.130 113.570 191.250 ;
      RECT 113.920 187.130 114.080 187.140 ;
      RECT 114.430 187.130 114.590 189.880 ;
      RECT 114.940 187.130 115.100 187.140 ;
      RECT 127.300 187.130 127.460 187.140 ;
      RECT 127.810 187.130 127.970 189.880 ;
      RECT 128.320 187.130 128.480 187.140 ;
      RECT 128.830 187.130 128.990 191.250 ;
      RECT 129.340 187.130 129.500 187.140 ;
      RECT 129.850 187.130 130.010 192.620 ;
      RECT 130.360 187.130 130.520 187.140 ;
      RECT 130.870 187.130 131.030 193.990 ;
      RECT 131.380 187.130 131.540 187.140 ;
      RECT 110.835 187.140 111.045 188.270 ;
      RECT 111.855 187.140 112.065 188.270 ;
      RECT 112.875 187.140 113.085 188.270 ;
      RECT 113.895 187.140 114.105 188.270 ;
      RECT 114.915 187.140 115.125 188.270 ;
      RECT 127.275 187.140 127.485 188.270 ;
      RECT 128.295 187.140 128.505 188.270 ;
      RECT 129.315 187.140 129.525 188.270 ;
      RECT 130.335 187.140 130.545 188.270 ;
      RECT 131.355 187.140 131.565 188.270 ;
      RECT 110.860 188.270 111.020 195.130 ;
      RECT 111.880 188.270 112.040 195.130 ;
      RECT 112.900 188.270 113.060 195.130 ;
      RECT 113.920 188.270 114.080 195.130 ;
      RECT 114.940 188.270 115.100 195.130 ;
      RECT 127.300 188.270 127.460 195.130 ;
      RECT 128.320 188.270 128.480 195.130 ;
      RECT 129.340 188.270 129.500 195.130 ;
      RECT 130.360 188.270 130.520 195.130 ;
      RECT 131.380 188.270 131.540 195.130 ;
      RECT 114.405 189.880 114.615 191.010 ;
      RECT 127.785 189.880 127.995 191.010 ;
      RECT 114.430 191.010 114.590 195.130 ;
      RECT 127.810 191.010 127.970 195.130 ;
      RECT 113.385 191.250 113.595 192.380 ;
      RECT 128.805 191.250 129.015 192.380 ;
      RECT 113.410 192.380 113.570 195.130 ;
      RECT 128.830 192.380 128.990 195.130 ;
      RECT 112.365 192.620 112.575 193.750 ;
      RECT 129.825 192.620 130.035 193.750 ;
      RECT 112.390 193.750 112.550 195.130 ;
      RECT 129.850 193.750 130.010 195.130 ;
      RECT 111.345 193.990 111.555 195.120 ;
      RECT 130.845 193.990 131.055 195.120 ;
      RECT 105.340 194.460 105.800 194.720 ;
      RECT 136.600 194.460 137.060 194.720 ;
      RECT 111.370 195.120 111.530 195.130 ;
      RECT 130.870 195.120 131.030 195.130 ;
      RECT 110.790 195.370 115.170 195.630 ;
      RECT 127.230 195.370 131.610 195.630 ;
      RECT 110.790 195.870 115.170 196.130 ;
      RECT 127.230 195.870 131.610 196.130 ;
      RECT 110.790 196.370 115.170 196.630 ;
      RECT 127.230 196.370 131.610 196.630 ;
      RECT 110.790 196.870 115.170 197.130 ;
      RECT 127.230 196.870 131.610 197.130 ;
      RECT 103.640 197.670 116.680 198.630 ;
      RECT 125.720 197.670 138.760 198.630 ;
    LAYER Metal2 ;
      RECT 52.800 4.060 53.260 4.080 ;
      RECT 56.660 4.060 60.980 4.460 ;
      RECT 64.400 4.060 66.460 4.460 ;
      RECT 68.300 4.060 70.360 4.460 ;
      RECT 72.200 4.060 76.560 4.460 ;
      RECT 80.000 4.060 80.460 4.460 ;
      RECT 48.420 4.080 53.260 4.480 ;
      RECT 95.250 8.050 96.020 9.390 ;
      RECT 100.120 8.050 100.890 9.430 ;
      RECT 104.990 8.050 108.770 9.010 ;
      RECT 112.870 8.050 114.010 9.430 ;
      RECT 118.110 8.050 118.880 16.310 ;
      RECT 122.980 8.050 124.120 9.430 ;
      RECT 182.590 8.050 194.150 9.010 ;
      RECT 48.420 8.240 49.380 8.640 ;
      RECT 80.000 8.760 80.460 9.160 ;
      RECT 95.230 9.390 96.040 9.790 ;
      RECT 100.100 9.430 100.910 11.310 ;
      RECT 104.970 9.430 108.790 11.310 ;
      RECT 112.850 9.430 114.030 11.310 ;
      RECT 122.960 9.430 124.140 10.310 ;
      RECT 182.570 9.430 194.170 10.500 ;
      RECT 95.230 10.030 96.040 10.430 ;
      RECT 182.570 10.500 183.070 10.740 ;
      RECT 122.960 10.550 124.140 11.430 ;
      RECT 94.030 10.650 95.530 10.670 ;
      RECT 94.030 10.670 96.040 10.930 ;
      RECT 182.570 10.740 194.170 11.810 ;
      RECT 94.030 10.930 95.530 10.950 ;
      RECT 100.100 11.550 100.910 13.430 ;
      RECT 104.970 11.550 108.790 13.430 ;
      RECT 112.850 11.550 114.030 13.930 ;
      RECT 122.960 11.670 124.140 11.930 ;
      RECT 182.570 11.810 183.070 15.670 ;
      RECT 183.310 12.050 194.170 13.120 ;
      RECT 64.400 12.760 64.860 13.160 ;
      RECT 68.300 12.760 68.760 13.160 ;
      RECT 183.310 13.360 194.170 14.430 ;
      RECT 98.900 13.650 100.400 13.670 ;
      RECT 98.900 13.670 100.910 13.930 ;
      RECT 104.970 13.670 108.790 13.930 ;
      RECT 98.900 13.930 100.400 13.950 ;
      RECT 183.310 14.670 194.170 14.930 ;
      RECT 183.310 15.170 194.170 15.430 ;
      RECT 182.570 15.670 194.170 15.930 ;
      RECT 72.200 16.260 72.660 16.660 ;
      RECT 118.090 16.310 118.900 18.310 ;
      RECT 118.090 18.550 118.900 27.930 ;
      RECT 76.100 26.760 76.560 27.160 ;
      RECT 52.800 27.935 57.120 28.335 ;
      RECT 60.520 27.935 60.980 28.335 ;
      RECT 109.245 29.330 133.125 30.290 ;
      RECT 134.835 29.330 145.475 30.600 ;
      RECT 147.185 29.330 148.025 30.600 ;
      RECT 149.735 29.330 151.755 32.590 ;
      RECT 153.465 29.330 155.485 32.590 ;
      RECT 109.965 30.290 133.125 32.110 ;
      RECT 134.815 30.600 145.495 31.000 ;
      RECT 146.365 30.600 148.045 31.000 ;
      RECT 134.815 31.240 145.495 31.640 ;
      RECT 147.165 31.240 148.045 32.140 ;
      RECT 134.815 31.880 145.495 32.140 ;
      RECT 109.225 32.110 133.145 34.110 ;
      RECT 149.715 32.590 151.775 34.590 ;
      RECT 153.445 32.590 155.505 34.590 ;
      RECT 109.225 34.110 109.725 34.350 ;
      RECT 109.225 34.350 133.145 36.350 ;
      RECT 149.715 34.830 151.775 36.830 ;
      RECT 153.445 34.830 155.505 39.210 ;
      RECT 109.225 36.350 109.725 48.950 ;
      RECT 109.965 36.590 133.145 38.590 ;
      RECT 109.965 38.830 133.145 40.830 ;
      RECT 149.715 38.950 151.775 39.210 ;
      RECT 109.965 41.070 133.145 43.070 ;
      RECT 109.965 43.310 133.145 45.310 ;
      RECT 109.965 46.950 133.145 47.210 ;
      RECT 109.965 47.450 133.145 47.710 ;
      RECT 109.965 47.950 133.145 48.210 ;
      RECT 109.965 48.450 133.145 48.710 ;
      RECT 109.225 48.950 133.145 49.210 ;
      RECT 93.760 59.020 145.650 59.980 ;
      RECT 103.060 60.550 106.380 61.510 ;
      RECT 109.480 60.550 132.920 61.510 ;
      RECT 136.020 60.550 139.340 61.510 ;
      RECT 99.190 62.550 99.960 63.510 ;
      RECT 95.460 62.580 95.920 62.980 ;
      RECT 109.460 66.570 132.940 68.570 ;
      RECT 95.460 67.640 95.920 68.040 ;
      RECT 109.460 68.570 109.960 68.810 ;
      RECT 109.460 68.810 132.940 70.810 ;
      RECT 103.040 69.810 106.400 71.810 ;
      RECT 136.000 69.810 139.360 71.810 ;
      RECT 109.460 70.810 109.960 81.170 ;
      RECT 110.200 71.050 132.940 73.050 ;
      RECT 95.460 71.810 99.980 73.810 ;
      RECT 103.040 72.050 106.400 74.050 ;
      RECT 136.000 72.050 139.360 74.050 ;
      RECT 110.200 73.290 132.940 75.290 ;
      RECT 99.170 74.050 99.980 84.430 ;
      RECT 110.200 80.170 132.940 80.430 ;
      RECT 110.200 80.670 132.940 80.930 ;
      RECT 109.460 81.170 132.940 81.430 ;
      RECT 109.480 82.050 132.920 83.010 ;
      RECT 103.040 82.170 106.400 82.430 ;
      RECT 136.000 82.170 139.360 82.430 ;
      RECT 103.060 83.050 106.380 84.010 ;
      RECT 136.020 83.050 139.340 84.010 ;
      RECT 102.350 89.120 102.810 89.520 ;
      RECT 139.590 89.120 140.050 89.520 ;
      RECT 106.250 89.140 108.210 89.540 ;
      RECT 134.190 89.140 136.150 89.540 ;
      RECT 118.365 89.390 124.005 90.350 ;
      RECT 118.345 96.410 124.025 98.410 ;
      RECT 98.450 97.120 98.910 97.520 ;
      RECT 143.490 97.120 143.950 97.520 ;
      RECT 118.345 98.410 118.845 98.650 ;
      RECT 118.345 98.650 124.025 100.650 ;
      RECT 98.450 99.820 98.910 100.220 ;
      RECT 143.490 99.820 143.950 100.220 ;
      RECT 102.350 100.820 102.810 101.220 ;
      RECT 139.590 100.820 140.050 101.220 ;
      RECT 119.085 100.890 124.025 102.890 ;
      RECT 106.250 101.100 108.210 101.500 ;
      RECT 134.190 101.100 136.150 101.500 ;
      RECT 119.085 103.130 124.025 105.130 ;
      RECT 119.085 111.010 124.025 111.270 ;
      RECT 119.085 111.510 124.025 111.770 ;
      RECT 118.365 112.390 124.005 113.350 ;
      RECT 103.640 184.220 116.680 185.180 ;
      RECT 125.720 184.220 138.760 185.180 ;
      RECT 110.070 185.750 115.150 186.710 ;
      RECT 127.250 185.750 132.330 186.710 ;
      RECT 104.140 185.760 105.800 186.160 ;
      RECT 136.600 185.760 138.260 186.160 ;
      RECT 110.050 187.140 115.170 188.270 ;
      RECT 127.230 187.140 132.350 188.270 ;
      RECT 110.050 188.270 110.550 188.510 ;
      RECT 131.850 188.270 132.350 188.510 ;
      RECT 110.050 188.510 115.170 189.640 ;
      RECT 127.230 188.510 132.350 189.640 ;
      RECT 110.790 189.880 117.770 191.010 ;
      RECT 124.630 189.880 131.610 191.010 ;
      RECT 110.790 191.250 117.170 192.380 ;
      RECT 125.230 191.250 131.610 192.380 ;
      RECT 110.790 192.620 116.570 193.750 ;
      RECT 125.830 192.620 131.610 193.750 ;
      RECT 110.790 193.990 115.970 195.120 ;
      RECT 126.430 193.990 131.610 195.120 ;
      RECT 105.340 194.460 107.000 194.860 ;
      RECT 135.400 194.460 137.060 194.860 ;
      RECT 110.790 195.370 115.170 195.630 ;
      RECT 127.230 195.370 131.610 195.630 ;
      RECT 110.790 195.870 115.170 196.130 ;
      RECT 127.230 195.870 131.610 196.130 ;
      RECT 110.790 196.370 115.170 196.630 ;
      RECT 127.230 196.370 131.610 196.630 ;
      RECT 110.790 196.870 115.170 197.130 ;
      RECT 127.230 196.870 131.610 197.130 ;
    LAYER Metal3 ;
      RECT 44.300 1.050 44.700 1.450 ;
      RECT 197.700 1.050 198.100 1.450 ;
      RECT 44.350 1.450 44.650 57.150 ;
      RECT 197.750 1.450 198.050 57.150 ;
      RECT 86.000 2.000 89.000 60.400 ;
      RECT 158.500 2.000 161.500 116.780 ;
      RECT 80.080 2.350 80.380 4.410 ;
      RECT 95.485 2.350 95.785 8.680 ;
      RECT 100.355 2.350 100.655 8.680 ;
      RECT 105.440 2.350 105.740 8.680 ;
      RECT 113.290 2.350 113.590 8.680 ;
      RECT 118.345 2.350 118.645 8.680 ;
      RECT 123.400 2.350 123.700 8.680 ;
      RECT 139.165 2.350 139.465 32.160 ;
      RECT 174.850 2.350 175.150 22.050 ;
      RECT 186.660 2.350 186.960 8.680 ;
      RECT 66.060 4.110 66.360 30.700 ;
      RECT 69.960 4.110 70.260 30.700 ;
      RECT 74.230 4.110 74.530 34.900 ;
      RECT 48.750 8.290 49.050 34.300 ;
      RECT 80.080 8.810 80.380 32.500 ;
      RECT 184.860 9.815 185.160 33.100 ;
      RECT 95.485 10.080 95.785 29.500 ;
      RECT 107.930 10.220 108.230 34.300 ;
      RECT 94.130 10.650 94.430 31.900 ;
      RECT 123.100 10.840 123.400 33.100 ;
      RECT 123.700 11.650 124.000 30.100 ;
      RECT 100.355 12.340 100.655 31.900 ;
      RECT 105.530 12.340 105.830 29.500 ;
      RECT 113.290 12.340 113.590 30.100 ;
      RECT 184.260 12.435 184.560 53.045 ;
      RECT 64.480 12.810 64.780 53.995 ;
      RECT 68.380 12.810 68.680 54.595 ;
      RECT 99.000 13.650 99.300 31.300 ;
      RECT 106.730 13.650 107.030 30.100 ;
      RECT 185.460 13.745 185.760 33.700 ;
      RECT 183.660 14.650 183.960 51.495 ;
      RECT 186.060 15.150 186.360 34.900 ;
      RECT 72.280 16.310 72.580 35.850 ;
      RECT 118.345 19.400 118.645 30.700 ;
      RECT 174.800 22.050 175.200 22.450 ;
      RECT 76.180 26.810 76.480 37.150 ;
      RECT 60.600 27.985 60.900 37.150 ;
      RECT 110.865 29.200 111.165 44.460 ;
      RECT 114.465 29.800 114.765 42.220 ;
      RECT 115.065 30.400 115.365 39.980 ;
      RECT 135.665 30.650 135.965 53.045 ;
      RECT 146.465 30.650 146.765 53.045 ;
      RECT 115.665 31.000 115.965 37.740 ;
      RECT 136.865 31.200 137.165 31.900 ;
      RECT 147.455 31.290 147.755 52.095 ;
      RECT 150.615 32.200 150.915 35.980 ;
      RECT 112.065 32.960 112.365 53.045 ;
      RECT 112.665 32.960 112.965 53.045 ;
      RECT 113.265 32.960 113.565 53.045 ;
      RECT 113.865 32.960 114.165 53.045 ;
      RECT 150.015 33.400 150.315 39.230 ;
      RECT 153.745 33.400 154.045 35.980 ;
      RECT 151.215 33.440 151.515 53.045 ;
      RECT 154.345 33.440 154.645 53.045 ;
      RECT 111.465 37.440 111.765 50.895 ;
      RECT 110.265 44.160 110.565 48.730 ;
      RECT 178.000 46.100 178.300 50.895 ;
      RECT 39.000 50.100 39.300 53.995 ;
      RECT 203.100 50.100 203.400 54.595 ;
      RECT 101.360 50.595 101.660 86.360 ;
      RECT 93.150 51.195 93.450 117.230 ;
      RECT 91.350 51.795 91.650 88.910 ;
      RECT 110.500 53.695 110.800 80.450 ;
      RECT 131.600 54.295 131.900 80.950 ;
      RECT 74.850 56.850 75.150 139.400 ;
      RECT 167.250 56.850 167.550 139.400 ;
      RECT 162.500 57.900 163.500 224.250 ;
      RECT 95.540 58.750 95.840 62.930 ;
      RECT 99.425 58.750 99.725 63.180 ;
      RECT 103.940 58.750 104.240 61.180 ;
      RECT 105.140 58.750 105.440 61.180 ;
      RECT 111.100 58.750 111.400 69.960 ;
      RECT 111.700 58.750 112.000 61.180 ;
      RECT 112.300 58.750 112.600 69.960 ;
      RECT 112.900 58.750 113.200 61.180 ;
      RECT 113.500 58.750 113.800 69.960 ;
      RECT 114.100 58.750 114.400 61.180 ;
      RECT 114.700 58.750 115.000 69.960 ;
      RECT 115.300 58.750 115.600 61.180 ;
      RECT 115.900 58.750 116.200 69.960 ;
      RECT 116.500 58.750 116.800 61.180 ;
      RECT 117.100 58.750 117.400 69.960 ;
      RECT 117.700 58.750 118.000 61.180 ;
      RECT 118.300 58.750 118.600 69.960 ;
      RECT 118.900 58.750 119.200 61.180 ;
      RECT 119.500 58.750 119.800 69.960 ;
      RECT 120.100 58.750 120.400 61.180 ;
      RECT 120.700 58.750 121.000 69.960 ;
      RECT 121.300 58.750 121.600 61.180 ;
      RECT 121.900 58.750 122.200 69.960 ;
      RECT 122.500 58.750 122.800 61.180 ;
      RECT 123.100 58.750 123.400 69.960 ;
      RECT 123.700 58.750 124.000 61.180 ;
      RECT 124.300 58.750 124.600 69.960 ;
      RECT 124.900 58.750 125.200 61.180 ;
      RECT 125.500 58.750 125.800 69.960 ;
      RECT 126.100 58.750 126.400 61.180 ;
      RECT 126.700 58.750 127.000 69.960 ;
      RECT 127.300 58.750 127.600 61.180 ;
      RECT 127.900 58.750 128.200 69.960 ;
      RECT 128.500 58.750 128.800 61.180 ;
      RECT 129.100 58.750 129.400 69.960 ;
      RECT 129.700 58.750 130.000 61.180 ;
      RECT 130.300 58.750 130.600 69.960 ;
      RECT 130.900 58.750 131.200 61.180 ;
      RECT 136.960 58.750 137.260 61.180 ;
      RECT 138.160 58.750 138.460 61.180 ;
      RECT 95.540 67.690 95.840 72.960 ;
      RECT 103.340 70.660 103.640 85.010 ;
      RECT 104.540 70.660 104.840 85.010 ;
      RECT 137.560 70.660 137.860 85.710 ;
      RECT 138.760 70.660 139.060 85.710 ;
      RECT 113.050 71.900 113.350 85.710 ;
      RECT 115.450 71.900 115.750 85.710 ;
      RECT 125.050 71.900 125.350 85.710 ;
      RECT 127.450 71.900 127.750 85.710 ;
      RECT 129.850 71.900 130.150 85.710 ;
      RECT 103.940 72.900 104.240 87.010 ;
      RECT 105.140 72.900 105.440 87.010 ;
      RECT 136.960 72.900 137.260 87.710 ;
      RECT 138.160 72.900 138.460 87.710 ;
      RECT 111.850 74.140 112.150 85.010 ;
      RECT 114.250 74.140 114.550 85.010 ;
      RECT 116.650 74.140 116.950 85.010 ;
      RECT 126.250 74.140 126.550 85.010 ;
      RECT 128.650 74.140 128.950 85.010 ;
      RECT 131.050 74.140 131.350 85.010 ;
      RECT 99.425 74.900 99.725 86.360 ;
      RECT 77.050 81.910 77.350 87.010 ;
      RECT 165.050 81.910 165.350 87.710 ;
      RECT 105.740 82.150 106.040 86.360 ;
      RECT 136.360 82.150 136.660 86.360 ;
      RECT 102.430 86.710 102.730 89.470 ;
      RECT 107.080 86.710 107.380 89.490 ;
      RECT 119.385 86.710 119.685 104.280 ;
      RECT 121.785 86.710 122.085 104.280 ;
      RECT 120.585 87.410 120.885 102.040 ;
      RECT 122.985 87.410 123.285 102.040 ;
      RECT 135.020 87.410 135.320 89.490 ;
      RECT 139.670 87.410 139.970 89.470 ;
      RECT 98.530 88.610 98.830 97.470 ;
      RECT 143.570 88.610 143.870 97.470 ;
      RECT 121.185 89.720 121.485 115.430 ;
      RECT 119.985 99.500 120.285 115.430 ;
      RECT 98.530 99.870 98.830 118.430 ;
      RECT 143.570 99.870 143.870 118.430 ;
      RECT 102.430 100.870 102.730 117.230 ;
      RECT 139.670 100.870 139.970 117.230 ;
      RECT 107.080 101.150 107.380 115.430 ;
      RECT 135.020 101.150 135.320 115.430 ;
      RECT 119.385 110.990 119.685 135.920 ;
      RECT 122.715 111.490 123.015 135.920 ;
      RECT 78.250 132.300 78.550 184.350 ;
      RECT 163.850 132.300 164.150 184.350 ;
      RECT 104.240 182.850 104.540 186.110 ;
      RECT 105.690 182.850 105.990 184.850 ;
      RECT 114.090 182.850 114.390 186.380 ;
      RECT 128.010 182.850 128.310 186.380 ;
      RECT 136.410 182.850 136.710 184.850 ;
      RECT 137.860 182.850 138.160 186.110 ;
      RECT 106.600 184.050 106.900 194.810 ;
      RECT 113.490 184.050 113.790 189.225 ;
      RECT 128.610 184.050 128.910 189.225 ;
      RECT 135.500 184.050 135.800 194.810 ;
      RECT 117.370 190.295 117.670 216.250 ;
      RECT 124.730 190.295 125.030 218.650 ;
      RECT 116.770 191.665 117.070 215.650 ;
      RECT 125.330 191.665 125.630 218.050 ;
      RECT 116.170 193.035 116.470 215.050 ;
      RECT 125.930 193.035 126.230 217.450 ;
      RECT 115.570 194.405 115.870 214.450 ;
      RECT 126.530 194.405 126.830 216.850 ;
      RECT 111.090 195.350 111.390 198.800 ;
      RECT 131.010 195.350 131.310 198.800 ;
      RECT 111.690 195.850 111.990 199.400 ;
      RECT 130.410 195.850 130.710 199.400 ;
      RECT 112.290 196.350 112.590 200.000 ;
      RECT 129.810 196.350 130.110 200.000 ;
      RECT 112.890 196.850 113.190 200.600 ;
      RECT 129.210 196.850 129.510 200.600 ;
      RECT 118.350 198.500 118.650 297.200 ;
      RECT 120.150 199.100 120.450 297.200 ;
      RECT 121.950 199.700 122.250 297.200 ;
      RECT 123.750 200.300 124.050 297.200 ;
      RECT 75.650 204.360 75.950 215.650 ;
      RECT 166.450 204.360 166.750 218.650 ;
      RECT 71.050 212.300 71.350 218.050 ;
      RECT 171.050 212.300 171.350 216.250 ;
      RECT 76.850 214.150 77.150 231.340 ;
      RECT 88.600 214.150 88.900 221.010 ;
      RECT 83.250 214.750 83.550 256.400 ;
      RECT 172.050 214.750 172.350 223.400 ;
      RECT 82.050 215.350 82.350 282.500 ;
      RECT 127.500 215.950 127.800 273.210 ;
      RECT 70.050 216.550 70.350 223.400 ;
      RECT 114.600 216.550 114.900 221.010 ;
      RECT 153.500 217.150 153.800 221.010 ;
      RECT 165.250 217.150 165.550 231.340 ;
      RECT 160.050 217.750 160.350 256.400 ;
      RECT 161.250 218.350 161.550 282.500 ;
      RECT 156.600 223.550 157.000 223.950 ;
    LAYER Metal4 ;
      RECT 44.300 1.050 44.700 1.450 ;
      RECT 197.700 1.050 198.100 1.450 ;
      RECT 79.730 2.000 187.310 3.000 ;
      RECT 174.800 22.050 175.200 22.450 ;
      RECT 95.485 29.200 111.165 29.500 ;
      RECT 106.730 29.800 124.000 30.100 ;
      RECT 66.060 30.400 118.645 30.700 ;
      RECT 99.000 31.000 115.965 31.300 ;
      RECT 94.130 31.600 137.165 31.900 ;
      RECT 80.080 32.200 150.915 32.500 ;
      RECT 123.100 32.800 185.160 33.100 ;
      RECT 150.015 33.400 185.760 33.700 ;
      RECT 48.750 34.000 108.230 34.300 ;
      RECT 74.230 34.600 186.360 34.900 ;
      RECT 71.930 35.200 160.500 36.200 ;
      RECT 60.250 36.500 88.000 37.500 ;
      RECT 177.250 45.350 179.050 47.150 ;
      RECT 38.250 49.350 40.050 51.150 ;
      RECT 202.350 49.350 204.150 51.150 ;
      RECT 101.360 50.595 178.300 50.895 ;
      RECT 93.150 51.195 183.960 51.495 ;
      RECT 91.350 51.795 147.755 52.095 ;
      RECT 111.715 52.395 184.910 53.395 ;
      RECT 39.000 53.695 110.800 53.995 ;
      RECT 68.380 54.295 203.400 54.595 ;
      RECT 44.350 56.850 75.150 57.150 ;
      RECT 167.250 56.850 198.050 57.150 ;
      RECT 86.000 57.900 164.000 59.900 ;
      RECT 76.300 81.160 78.100 82.960 ;
      RECT 164.300 81.160 166.100 82.960 ;
      RECT 103.290 84.660 131.400 85.060 ;
      RECT 113.000 85.360 139.110 85.760 ;
      RECT 99.425 86.060 136.660 86.360 ;
      RECT 77.000 86.660 122.135 87.060 ;
      RECT 120.535 87.360 165.400 87.760 ;
      RECT 91.350 88.610 143.870 88.910 ;
      RECT 105.030 114.280 161.500 116.280 ;
      RECT 93.150 116.930 139.970 117.230 ;
      RECT 98.530 118.130 119.685 118.430 ;
      RECT 122.715 118.130 143.870 118.430 ;
      RECT 71.000 132.250 71.400 132.300 ;
      RECT 171.000 132.250 171.400 132.300 ;
      RECT 71.000 132.300 78.550 132.600 ;
      RECT 163.850 132.300 171.400 132.600 ;
      RECT 71.000 132.600 71.400 132.650 ;
      RECT 171.000 132.600 171.400 132.650 ;
      RECT 115.340 134.870 117.140 135.620 ;
      RECT 125.260 134.870 127.060 135.620 ;
      RECT 115.340 135.620 119.685 135.920 ;
      RECT 122.715 135.620 127.060 135.920 ;
      RECT 115.340 135.920 117.140 136.670 ;
      RECT 125.260 135.920 127.060 136.670 ;
      RECT 84.800 139.050 85.200 139.100 ;
      RECT 157.200 139.050 157.600 139.100 ;
      RECT 74.850 139.100 85.200 139.400 ;
      RECT 157.200 139.100 167.550 139.400 ;
      RECT 84.800 139.400 85.200 139.450 ;
      RECT 157.200 139.400 157.600 139.450 ;
      RECT 103.890 182.500 163.500 183.500 ;
      RECT 78.250 184.050 113.790 184.350 ;
      RECT 128.610 184.050 164.150 184.350 ;
      RECT 111.090 198.500 131.310 198.800 ;
      RECT 111.690 199.100 130.710 199.400 ;
      RECT 112.290 199.700 130.110 200.000 ;
      RECT 112.890 200.300 129.510 200.600 ;
      RECT 74.900 203.610 76.700 205.410 ;
      RECT 165.700 203.610 167.500 205.410 ;
      RECT 71.000 212.250 71.400 212.650 ;
      RECT 171.000 212.250 171.400 212.650 ;
      RECT 76.850 214.150 115.870 214.450 ;
      RECT 83.250 214.750 172.350 215.050 ;
      RECT 75.650 215.350 117.070 215.650 ;
      RECT 117.370 215.950 171.350 216.250 ;
      RECT 70.050 216.550 126.830 216.850 ;
      RECT 125.930 217.150 165.550 217.450 ;
      RECT 71.050 217.750 160.350 218.050 ;
      RECT 124.730 218.350 166.750 218.650 ;
      RECT 87.850 219.960 89.650 221.760 ;
      RECT 113.850 219.960 115.650 221.760 ;
      RECT 152.750 219.960 154.550 221.760 ;
      RECT 70.000 223.050 70.400 223.450 ;
      RECT 172.000 223.050 172.400 223.450 ;
      RECT 156.600 223.550 157.000 223.600 ;
      RECT 156.600 223.600 163.150 223.900 ;
      RECT 156.600 223.900 157.000 223.950 ;
      RECT 76.100 230.290 77.900 232.090 ;
      RECT 164.500 230.290 166.300 232.090 ;
      RECT 82.500 255.350 84.300 257.150 ;
      RECT 159.300 255.350 161.100 257.150 ;
      RECT 126.750 272.160 128.550 273.960 ;
      RECT 81.300 281.450 83.100 283.250 ;
      RECT 160.500 281.450 162.300 283.250 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 46.200 0.200 ;
      RECT 196.200 0.000 242.400 0.200 ;
      RECT 0.000 0.200 4.000 2.300 ;
      RECT 8.000 0.200 46.200 2.300 ;
      RECT 196.200 0.200 234.400 2.300 ;
      RECT 238.400 0.200 242.400 2.300 ;
      RECT 0.000 2.300 46.200 48.700 ;
      RECT 196.200 2.300 242.400 48.700 ;
      RECT 173.000 21.000 194.200 44.700 ;
      RECT 177.250 45.350 179.050 47.150 ;
      RECT 38.250 49.350 40.050 51.150 ;
      RECT 202.350 49.350 204.150 51.150 ;
      RECT 0.000 58.000 73.200 133.700 ;
      RECT 169.200 58.000 242.400 133.700 ;
      RECT 76.300 81.160 78.100 82.960 ;
      RECT 164.300 81.160 166.100 82.960 ;
      RECT 115.340 134.870 117.140 136.670 ;
      RECT 125.260 134.870 127.060 136.670 ;
      RECT 0.000 138.000 73.200 213.700 ;
      RECT 83.000 138.000 120.200 177.700 ;
      RECT 122.200 138.000 159.400 177.700 ;
      RECT 169.200 138.000 242.400 213.700 ;
      RECT 74.900 203.610 76.700 205.410 ;
      RECT 165.700 203.610 167.500 205.410 ;
      RECT 87.850 219.960 89.650 221.760 ;
      RECT 113.850 219.960 115.650 221.760 ;
      RECT 152.750 219.960 154.550 221.760 ;
      RECT 0.000 222.000 73.200 297.700 ;
      RECT 169.200 222.000 242.400 297.700 ;
      RECT 84.600 222.500 157.800 225.000 ;
      RECT 84.600 225.000 105.800 246.200 ;
      RECT 110.600 225.000 131.800 246.200 ;
      RECT 136.600 225.000 157.800 246.200 ;
      RECT 76.100 230.290 77.900 232.090 ;
      RECT 164.500 230.290 166.300 232.090 ;
      RECT 84.600 246.200 87.100 248.600 ;
      RECT 136.600 246.200 139.100 248.600 ;
      RECT 84.600 248.600 157.800 251.100 ;
      RECT 84.600 251.100 105.800 272.300 ;
      RECT 136.600 251.100 157.800 272.300 ;
      RECT 82.500 255.350 84.300 257.150 ;
      RECT 159.300 255.350 161.100 257.150 ;
      RECT 126.750 272.160 128.550 273.960 ;
      RECT 84.600 272.300 87.100 274.700 ;
      RECT 136.600 272.300 139.100 274.700 ;
      RECT 84.600 274.700 157.800 277.200 ;
      RECT 84.600 277.200 105.800 298.400 ;
      RECT 110.600 277.200 131.800 298.400 ;
      RECT 136.600 277.200 157.800 298.400 ;
      RECT 81.300 281.450 83.100 283.250 ;
      RECT 160.500 281.450 162.300 283.250 ;
    LAYER TopMetal1 ;
      RECT 1.050 3.550 45.150 47.650 ;
      RECT 197.250 3.550 241.350 47.650 ;
      RECT 174.150 24.650 193.050 43.550 ;
      RECT 177.150 43.550 179.150 47.150 ;
      RECT 38.150 47.650 40.150 51.150 ;
      RECT 202.250 47.650 204.250 51.150 ;
      RECT 0.690 58.690 72.510 81.060 ;
      RECT 169.890 58.690 241.710 81.060 ;
      RECT 0.690 81.060 78.100 83.060 ;
      RECT 164.300 81.060 241.710 83.060 ;
      RECT 0.690 83.060 72.510 88.690 ;
      RECT 169.890 83.060 241.710 88.690 ;
      RECT 0.690 88.690 10.690 92.690 ;
      RECT 14.690 88.690 72.510 92.690 ;
      RECT 169.890 88.690 227.710 92.690 ;
      RECT 231.710 88.690 241.710 92.690 ;
      RECT 0.690 92.690 72.510 130.510 ;
      RECT 169.890 92.690 241.710 130.510 ;
      RECT 115.240 134.870 117.240 141.460 ;
      RECT 125.160 134.870 127.160 141.460 ;
      RECT 0.690 138.690 72.510 203.510 ;
      RECT 169.890 138.690 241.710 203.510 ;
      RECT 83.960 141.460 119.240 176.740 ;
      RECT 123.160 141.460 158.440 176.740 ;
      RECT 0.690 203.510 76.700 205.510 ;
      RECT 165.700 203.510 241.710 205.510 ;
      RECT 0.690 205.510 72.510 210.510 ;
      RECT 169.890 205.510 241.710 210.510 ;
      RECT 87.750 219.960 89.750 226.150 ;
      RECT 113.750 219.960 115.750 226.150 ;
      RECT 152.650 219.960 154.650 226.150 ;
      RECT 0.690 225.190 72.510 230.190 ;
      RECT 169.890 225.190 241.710 230.190 ;
      RECT 85.750 226.150 104.650 245.050 ;
      RECT 111.750 226.150 130.650 245.050 ;
      RECT 137.750 226.150 156.650 245.050 ;
      RECT 0.690 230.190 77.900 232.190 ;
      RECT 164.500 230.190 241.710 232.190 ;
      RECT 0.690 232.190 72.510 297.010 ;
      RECT 169.890 232.190 241.710 297.010 ;
      RECT 85.750 252.250 104.650 255.250 ;
      RECT 137.750 252.250 156.650 255.250 ;
      RECT 82.500 255.250 104.650 257.250 ;
      RECT 137.750 255.250 161.100 257.250 ;
      RECT 85.750 257.250 104.650 271.150 ;
      RECT 137.750 257.250 156.650 271.150 ;
      RECT 126.650 272.160 128.650 278.350 ;
      RECT 85.750 278.350 104.650 281.350 ;
      RECT 111.750 278.350 130.650 297.250 ;
      RECT 137.750 278.350 156.650 281.350 ;
      RECT 81.300 281.350 104.650 283.350 ;
      RECT 137.750 281.350 162.300 283.350 ;
      RECT 85.750 283.350 104.650 297.250 ;
      RECT 137.750 283.350 156.650 297.250 ;
  END
END npath_gm

END LIBRARY
