# serldo LEF view, written by layout/serldo.py (make lef); edit the script, not this file

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO serldo
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN serldo 0 0 ;
  SIZE 309.110 BY 141.650 ;
  PIN VIN
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 0.000 129.050 309.110 132.050 ;
    END
  END VIN
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 0.000 0.000 236.510 1.600 ;
    END
  END VSS
  PIN VREF
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met4 ;
        RECT 212.850 99.160 213.250 141.650 ;
    END
  END VREF
  PIN VOUT
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 242.510 0.000 307.110 2.165 ;
    END
  END VOUT
  PIN TRIM0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 103.650 127.950 104.050 141.650 ;
    END
  END TRIM0
  PIN TRIM1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 110.845 127.950 111.245 141.650 ;
    END
  END TRIM1
  PIN TRIM2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 118.225 127.950 118.625 141.650 ;
    END
  END TRIM2
  PIN TRIM3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 125.605 127.950 126.005 141.650 ;
    END
  END TRIM3
  PIN TRIM4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 132.865 127.950 133.265 141.650 ;
    END
  END TRIM4
  PIN PG
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 22.010 53.230 22.410 141.650 ;
    END
  END PG
  OBS
    LAYER li1 ;
      RECT 0.180 1.790 30.920 53.250 ;
      RECT 34.225 1.790 58.435 127.970 ;
      RECT 61.740 1.790 236.330 112.340 ;
      RECT 240.690 72.255 280.080 104.885 ;
      RECT 97.935 109.480 136.645 127.370 ;
    LAYER met1 ;
      RECT 0.180 1.790 30.920 53.250 ;
      RECT 34.225 1.790 58.435 127.970 ;
      RECT 61.740 1.790 236.330 112.340 ;
      RECT 240.690 72.255 280.080 104.885 ;
      RECT 97.935 109.480 137.825 128.150 ;
      RECT 0.000 0.000 236.510 2.000 ;
      RECT 0.850 0.640 1.150 0.960 ;
      RECT 4.850 0.640 5.150 0.960 ;
      RECT 8.850 0.640 9.150 0.960 ;
      RECT 12.850 0.640 13.150 0.960 ;
      RECT 16.850 0.640 17.150 0.960 ;
      RECT 20.850 0.640 21.150 0.960 ;
      RECT 24.850 0.640 25.150 0.960 ;
      RECT 28.850 0.640 29.150 0.960 ;
      RECT 32.850 0.640 33.150 0.960 ;
      RECT 36.850 0.640 37.150 0.960 ;
      RECT 40.850 0.640 41.150 0.960 ;
      RECT 44.850 0.640 45.150 0.960 ;
      RECT 48.850 0.640 49.150 0.960 ;
      RECT 52.850 0.640 53.150 0.960 ;
      RECT 56.850 0.640 57.150 0.960 ;
      RECT 60.850 0.640 61.150 0.960 ;
      RECT 64.850 0.640 65.150 0.960 ;
      RECT 68.850 0.640 69.150 0.960 ;
      RECT 72.850 0.640 73.150 0.960 ;
      RECT 76.850 0.640 77.150 0.960 ;
      RECT 80.850 0.640 81.150 0.960 ;
      RECT 84.850 0.640 85.150 0.960 ;
      RECT 88.850 0.640 89.150 0.960 ;
      RECT 92.850 0.640 93.150 0.960 ;
      RECT 96.850 0.640 97.150 0.960 ;
      RECT 100.850 0.640 101.150 0.960 ;
      RECT 104.850 0.640 105.150 0.960 ;
      RECT 108.850 0.640 109.150 0.960 ;
      RECT 112.850 0.640 113.150 0.960 ;
      RECT 116.850 0.640 117.150 0.960 ;
      RECT 120.850 0.640 121.150 0.960 ;
      RECT 124.850 0.640 125.150 0.960 ;
      RECT 128.850 0.640 129.150 0.960 ;
      RECT 132.850 0.640 133.150 0.960 ;
      RECT 136.850 0.640 137.150 0.960 ;
      RECT 140.850 0.640 141.150 0.960 ;
      RECT 144.850 0.640 145.150 0.960 ;
      RECT 148.850 0.640 149.150 0.960 ;
      RECT 152.850 0.640 153.150 0.960 ;
      RECT 156.850 0.640 157.150 0.960 ;
      RECT 160.850 0.640 161.150 0.960 ;
      RECT 164.850 0.640 165.150 0.960 ;
      RECT 168.850 0.640 169.150 0.960 ;
      RECT 172.850 0.640 173.150 0.960 ;
      RECT 176.850 0.640 177.150 0.960 ;
      RECT 180.850 0.640 181.150 0.960 ;
      RECT 184.850 0.640 185.150 0.960 ;
      RECT 188.850 0.640 189.150 0.960 ;
      RECT 192.850 0.640 193.150 0.960 ;
      RECT 196.850 0.640 197.150 0.960 ;
      RECT 200.850 0.640 201.150 0.960 ;
      RECT 204.850 0.640 205.150 0.960 ;
      RECT 208.850 0.640 209.150 0.960 ;
      RECT 212.850 0.640 213.150 0.960 ;
      RECT 216.850 0.640 217.150 0.960 ;
      RECT 220.850 0.640 221.150 0.960 ;
      RECT 224.850 0.640 225.150 0.960 ;
      RECT 228.850 0.640 229.150 0.960 ;
      RECT 232.850 0.640 233.150 0.960 ;
      RECT 137.375 119.860 137.675 120.180 ;
      RECT 59.815 109.230 98.335 109.830 ;
      RECT 59.815 0.000 60.415 109.830 ;
    LAYER met2 ;
      RECT 1.205 3.080 25.055 48.035 ;
      RECT 39.260 3.655 57.410 81.725 ;
      RECT 62.745 2.825 230.465 114.325 ;
      RECT 240.960 96.065 288.360 104.885 ;
      RECT 98.960 110.945 135.620 124.155 ;
      RECT 0.850 0.640 1.150 0.960 ;
      RECT 0.850 0.615 1.150 0.985 ;
      RECT 4.850 0.640 5.150 0.960 ;
      RECT 4.850 0.615 5.150 0.985 ;
      RECT 8.850 0.640 9.150 0.960 ;
      RECT 8.850 0.615 9.150 0.985 ;
      RECT 12.850 0.640 13.150 0.960 ;
      RECT 12.850 0.615 13.150 0.985 ;
      RECT 16.850 0.640 17.150 0.960 ;
      RECT 16.850 0.615 17.150 0.985 ;
      RECT 20.850 0.640 21.150 0.960 ;
      RECT 20.850 0.615 21.150 0.985 ;
      RECT 24.850 0.640 25.150 0.960 ;
      RECT 24.850 0.615 25.150 0.985 ;
      RECT 28.850 0.640 29.150 0.960 ;
      RECT 28.850 0.615 29.150 0.985 ;
      RECT 32.850 0.640 33.150 0.960 ;
      RECT 32.850 0.615 33.150 0.985 ;
      RECT 36.850 0.640 37.150 0.960 ;
      RECT 36.850 0.615 37.150 0.985 ;
      RECT 40.850 0.640 41.150 0.960 ;
      RECT 40.850 0.615 41.150 0.985 ;
      RECT 44.850 0.640 45.150 0.960 ;
      RECT 44.850 0.615 45.150 0.985 ;
      RECT 48.850 0.640 49.150 0.960 ;
      RECT 48.850 0.615 49.150 0.985 ;
      RECT 52.850 0.640 53.150 0.960 ;
      RECT 52.850 0.615 53.150 0.985 ;
      RECT 56.850 0.640 57.150 0.960 ;
      RECT 56.850 0.615 57.150 0.985 ;
      RECT 60.850 0.640 61.150 0.960 ;
      RECT 60.850 0.615 61.150 0.985 ;
      RECT 64.850 0.640 65.150 0.960 ;
      RECT 64.850 0.615 65.150 0.985 ;
      RECT 68.850 0.640 69.150 0.960 ;
      RECT 68.850 0.615 69.150 0.985 ;
      RECT 72.850 0.640 73.150 0.960 ;
      RECT 72.850 0.615 73.150 0.985 ;
      RECT 76.850 0.640 77.150 0.960 ;
      RECT 76.850 0.615 77.150 0.985 ;
      RECT 80.850 0.640 81.150 0.960 ;
      RECT 80.850 0.615 81.150 0.985 ;
      RECT 84.850 0.640 85.150 0.960 ;
      RECT 84.850 0.615 85.150 0.985 ;
      RECT 88.850 0.640 89.150 0.960 ;
      RECT 88.850 0.615 89.150 0.985 ;
      RECT 92.850 0.640 93.150 0.960 ;
      RECT 92.850 0.615 93.150 0.985 ;
      RECT 96.850 0.640 97.150 0.960 ;
      RECT 96.850 0.615 97.150 0.985 ;
      RECT 100.850 0.640 101.150 0.960 ;
      RECT 100.850 0.615 101.150 0.985 ;
      RECT 104.850 0.640 105.150 0.960 ;
      RECT 104.850 0.615 105.150 0.985 ;
      RECT 108.850 0.640 109.150 0.960 ;
      RECT 108.850 0.615 109.150 0.985 ;
      RECT 112.850 0.640 113.150 0.960 ;
      RECT 112.850 0.615 113.150 0.985 ;
      RECT 116.850 0.640 117.150 0.960 ;
      RECT 116.850 0.615 117.150 0.985 ;
      RECT 120.850 0.640 121.150 0.960 ;
      RECT 120.850 0.615 121.150 0.985 ;
      RECT 124.850 0.640 125.150 0.960 ;
      RECT 124.850 0.615 125.150 0.985 ;
      RECT 128.850 0.640 129.150 0.960 ;
      RECT 128.850 0.615 129.150 0.985 ;
      RECT 132.850 0.640 133.150 0.960 ;
      RECT 132.850 0.615 133.150 0.985 ;
      RECT 136.850 0.640 137.150 0.960 ;
      RECT 136.850 0.615 137.150 0.985 ;
      RECT 140.850 0.640 141.150 0.960 ;
      RECT 140.850 0.615 141.150 0.985 ;
      RECT 144.850 0.640 145.150 0.960 ;
      RECT 144.850 0.615 145.150 0.985 ;
      RECT 148.850 0.640 149.150 0.960 ;
      RECT 148.850 0.615 149.150 0.985 ;
      RECT 152.850 0.640 153.150 0.960 ;
      RECT 152.850 0.615 153.150 0.985 ;
      RECT 156.850 0.640 157.150 0.960 ;
      RECT 156.850 0.615 157.150 0.985 ;
      RECT 160.850 0.640 161.150 0.960 ;
      RECT 160.850 0.615 161.150 0.985 ;
      RECT 164.850 0.640 165.150 0.960 ;
      RECT 164.850 0.615 165.150 0.985 ;
      RECT 168.850 0.640 169.150 0.960 ;
      RECT 168.850 0.615 169.150 0.985 ;
      RECT 172.850 0.640 173.150 0.960 ;
      RECT 172.850 0.615 173.150 0.985 ;
      RECT 176.850 0.640 177.150 0.960 ;
      RECT 176.850 0.615 177.150 0.985 ;
      RECT 180.850 0.640 181.150 0.960 ;
      RECT 180.850 0.615 181.150 0.985 ;
      RECT 184.850 0.640 185.150 0.960 ;
      RECT 184.850 0.615 185.150 0.985 ;
      RECT 188.850 0.640 189.150 0.960 ;
      RECT 188.850 0.615 189.150 0.985 ;
      RECT 192.850 0.640 193.150 0.960 ;
      RECT 192.850 0.615 193.150 0.985 ;
      RECT 196.850 0.640 197.150 0.960 ;
      RECT 196.850 0.615 197.150 0.985 ;
      RECT 200.850 0.640 201.150 0.960 ;
      RECT 200.850 0.615 201.150 0.985 ;
      RECT 204.850 0.640 205.150 0.960 ;
      RECT 204.850 0.615 205.150 0.985 ;
      RECT 208.850 0.640 209.150 0.960 ;
      RECT 208.850 0.615 209.150 0.985 ;
      RECT 212.850 0.640 213.150 0.960 ;
      RECT 212.850 0.615 213.150 0.985 ;
      RECT 216.850 0.640 217.150 0.960 ;
      RECT 216.850 0.615 217.150 0.985 ;
      RECT 220.850 0.640 221.150 0.960 ;
      RECT 220.850 0.615 221.150 0.985 ;
      RECT 224.850 0.640 225.150 0.960 ;
      RECT 224.850 0.615 225.150 0.985 ;
      RECT 228.850 0.640 229.150 0.960 ;
      RECT 228.850 0.615 229.150 0.985 ;
      RECT 232.850 0.640 233.150 0.960 ;
      RECT 232.850 0.615 233.150 0.985 ;
      RECT 5.830 52.885 6.130 130.735 ;
      RECT 5.830 130.365 6.130 130.735 ;
      RECT 15.430 52.885 15.730 130.735 ;
      RECT 15.430 130.365 15.730 130.735 ;
      RECT 25.030 52.885 25.330 130.735 ;
      RECT 25.030 130.365 25.330 130.735 ;
      RECT 45.825 127.605 46.125 130.735 ;
      RECT 45.825 130.365 46.125 130.735 ;
      RECT 50.325 127.605 50.625 130.735 ;
      RECT 50.325 130.365 50.625 130.735 ;
      RECT 54.825 127.605 55.125 130.735 ;
      RECT 54.825 130.365 55.125 130.735 ;
      RECT 172.380 111.975 172.680 130.735 ;
      RECT 172.380 130.365 172.680 130.735 ;
      RECT 183.180 111.975 183.480 130.735 ;
      RECT 183.180 130.365 183.480 130.735 ;
      RECT 195.280 111.975 195.580 130.735 ;
      RECT 195.280 130.365 195.580 130.735 ;
      RECT 104.885 127.790 105.185 130.735 ;
      RECT 104.885 130.365 105.185 130.735 ;
      RECT 117.085 127.790 117.385 130.735 ;
      RECT 117.085 130.365 117.385 130.735 ;
      RECT 129.285 127.790 129.585 130.735 ;
      RECT 129.285 130.365 129.585 130.735 ;
      RECT 138.325 84.805 138.625 136.735 ;
      RECT 138.325 136.365 138.625 136.735 ;
      RECT 137.375 119.860 137.675 120.180 ;
      RECT 137.375 119.860 138.625 120.180 ;
    LAYER met3 ;
      RECT 1.155 8.380 29.910 42.660 ;
      RECT 39.210 6.380 58.215 70.350 ;
      RECT 62.805 3.475 230.515 114.340 ;
      RECT 240.510 1.665 309.110 105.065 ;
      RECT 98.910 113.680 135.670 119.680 ;
      RECT 0.800 0.600 1.200 1.000 ;
      RECT 4.800 0.600 5.200 1.000 ;
      RECT 8.800 0.600 9.200 1.000 ;
      RECT 12.800 0.600 13.200 1.000 ;
      RECT 16.800 0.600 17.200 1.000 ;
      RECT 20.800 0.600 21.200 1.000 ;
      RECT 24.800 0.600 25.200 1.000 ;
      RECT 28.800 0.600 29.200 1.000 ;
      RECT 32.800 0.600 33.200 1.000 ;
      RECT 36.800 0.600 37.200 1.000 ;
      RECT 40.800 0.600 41.200 1.000 ;
      RECT 44.800 0.600 45.200 1.000 ;
      RECT 48.800 0.600 49.200 1.000 ;
      RECT 52.800 0.600 53.200 1.000 ;
      RECT 56.800 0.600 57.200 1.000 ;
      RECT 60.800 0.600 61.200 1.000 ;
      RECT 64.800 0.600 65.200 1.000 ;
      RECT 68.800 0.600 69.200 1.000 ;
      RECT 72.800 0.600 73.200 1.000 ;
      RECT 76.800 0.600 77.200 1.000 ;
      RECT 80.800 0.600 81.200 1.000 ;
      RECT 84.800 0.600 85.200 1.000 ;
      RECT 88.800 0.600 89.200 1.000 ;
      RECT 92.800 0.600 93.200 1.000 ;
      RECT 96.800 0.600 97.200 1.000 ;
      RECT 100.800 0.600 101.200 1.000 ;
      RECT 104.800 0.600 105.200 1.000 ;
      RECT 108.800 0.600 109.200 1.000 ;
      RECT 112.800 0.600 113.200 1.000 ;
      RECT 116.800 0.600 117.200 1.000 ;
      RECT 120.800 0.600 121.200 1.000 ;
      RECT 124.800 0.600 125.200 1.000 ;
      RECT 128.800 0.600 129.200 1.000 ;
      RECT 132.800 0.600 133.200 1.000 ;
      RECT 136.800 0.600 137.200 1.000 ;
      RECT 140.800 0.600 141.200 1.000 ;
      RECT 144.800 0.600 145.200 1.000 ;
      RECT 148.800 0.600 149.200 1.000 ;
      RECT 152.800 0.600 153.200 1.000 ;
      RECT 156.800 0.600 157.200 1.000 ;
      RECT 160.800 0.600 161.200 1.000 ;
      RECT 164.800 0.600 165.200 1.000 ;
      RECT 168.800 0.600 169.200 1.000 ;
      RECT 172.800 0.600 173.200 1.000 ;
      RECT 176.800 0.600 177.200 1.000 ;
      RECT 180.800 0.600 181.200 1.000 ;
      RECT 184.800 0.600 185.200 1.000 ;
      RECT 188.800 0.600 189.200 1.000 ;
      RECT 192.800 0.600 193.200 1.000 ;
      RECT 196.800 0.600 197.200 1.000 ;
      RECT 200.800 0.600 201.200 1.000 ;
      RECT 204.800 0.600 205.200 1.000 ;
      RECT 208.800 0.600 209.200 1.000 ;
      RECT 212.800 0.600 213.200 1.000 ;
      RECT 216.800 0.600 217.200 1.000 ;
      RECT 220.800 0.600 221.200 1.000 ;
      RECT 224.800 0.600 225.200 1.000 ;
      RECT 228.800 0.600 229.200 1.000 ;
      RECT 232.800 0.600 233.200 1.000 ;
      RECT 5.780 130.350 6.180 130.750 ;
      RECT 15.380 130.350 15.780 130.750 ;
      RECT 24.980 130.350 25.380 130.750 ;
      RECT 45.775 130.350 46.175 130.750 ;
      RECT 50.275 130.350 50.675 130.750 ;
      RECT 54.775 130.350 55.175 130.750 ;
      RECT 172.330 130.350 172.730 130.750 ;
      RECT 183.130 130.350 183.530 130.750 ;
      RECT 195.230 130.350 195.630 130.750 ;
      RECT 104.835 130.350 105.235 130.750 ;
      RECT 117.035 130.350 117.435 130.750 ;
      RECT 129.235 130.350 129.635 130.750 ;
      RECT 240.510 103.065 309.110 129.150 ;
      RECT 205.650 132.750 206.050 133.150 ;
      RECT 208.850 133.950 209.250 134.350 ;
      RECT 211.250 135.150 211.650 135.550 ;
      RECT 57.815 132.650 206.050 133.250 ;
      RECT 57.815 132.750 58.215 133.150 ;
      RECT 208.850 133.850 237.710 134.450 ;
      RECT 237.310 133.950 237.710 134.350 ;
      RECT 237.310 99.770 237.710 100.170 ;
      RECT 237.310 99.670 240.910 100.270 ;
      RECT 211.250 135.050 238.910 135.650 ;
      RECT 238.510 135.150 238.910 135.550 ;
      RECT 249.650 101.765 250.050 102.165 ;
      RECT 249.650 136.350 250.050 136.750 ;
      RECT 138.275 136.350 138.675 136.750 ;
      RECT 138.275 136.250 250.050 136.850 ;
      RECT 56.425 137.550 56.825 137.950 ;
      RECT 24.510 137.450 56.825 138.050 ;
      RECT 24.510 137.550 24.910 137.950 ;
      RECT 161.420 138.750 161.820 139.150 ;
      RECT 27.010 138.650 161.820 139.250 ;
      RECT 27.010 138.750 27.410 139.150 ;
      RECT 212.850 139.950 213.250 140.350 ;
      RECT 29.510 139.850 213.250 140.450 ;
      RECT 29.510 139.950 29.910 140.350 ;
      RECT 101.250 109.580 101.650 109.980 ;
      RECT 101.250 109.580 143.830 109.980 ;
      RECT 143.430 109.580 143.830 109.980 ;
      RECT 108.445 110.380 108.845 110.780 ;
      RECT 108.445 110.380 147.830 110.780 ;
      RECT 147.430 110.380 147.830 110.780 ;
      RECT 115.825 111.180 116.225 111.580 ;
      RECT 115.825 111.180 151.830 111.580 ;
      RECT 151.430 111.180 151.830 111.580 ;
      RECT 123.205 111.980 123.605 112.380 ;
      RECT 123.205 111.980 155.830 112.380 ;
      RECT 155.430 111.980 155.830 112.380 ;
      RECT 130.465 112.780 130.865 113.180 ;
      RECT 130.465 112.780 159.830 113.180 ;
      RECT 159.430 112.780 159.830 113.180 ;
    LAYER met4 ;
      RECT 1.390 8.380 29.910 53.430 ;
      RECT 49.435 6.380 58.615 128.150 ;
      RECT 143.430 3.625 214.050 114.340 ;
      RECT 240.510 2.060 308.715 102.670 ;
      RECT 101.250 109.480 133.265 128.150 ;
      RECT 205.650 77.960 206.050 133.150 ;
      RECT 205.650 132.750 206.050 133.150 ;
      RECT 208.850 78.760 209.250 134.350 ;
      RECT 208.850 133.950 209.250 134.350 ;
      RECT 211.250 97.760 211.650 135.550 ;
      RECT 211.250 135.150 211.650 135.550 ;
      RECT 57.815 132.750 58.215 133.150 ;
      RECT 57.815 66.150 58.215 133.150 ;
      RECT 237.310 133.950 237.710 134.350 ;
      RECT 237.310 99.770 237.710 134.350 ;
      RECT 237.310 99.770 237.710 100.170 ;
      RECT 238.510 135.150 238.910 135.550 ;
      RECT 238.510 63.165 238.910 135.550 ;
      RECT 238.510 63.065 240.910 63.665 ;
      RECT 249.650 101.765 250.050 102.165 ;
      RECT 249.650 101.765 250.050 136.750 ;
      RECT 249.650 136.350 250.050 136.750 ;
      RECT 56.425 127.950 56.825 137.950 ;
      RECT 56.425 137.550 56.825 137.950 ;
      RECT 24.510 137.550 24.910 137.950 ;
      RECT 24.510 53.230 24.910 137.950 ;
      RECT 161.420 114.140 161.820 139.150 ;
      RECT 161.420 138.750 161.820 139.150 ;
      RECT 27.010 138.750 27.410 139.150 ;
      RECT 27.010 53.230 27.410 139.150 ;
      RECT 212.850 139.950 213.250 140.350 ;
      RECT 29.510 139.950 29.910 140.350 ;
      RECT 29.510 53.230 29.910 140.350 ;
      RECT 101.250 109.580 101.650 109.980 ;
      RECT 143.430 109.580 143.830 109.980 ;
      RECT 108.445 110.380 108.845 110.780 ;
      RECT 147.430 110.380 147.830 110.780 ;
      RECT 115.825 111.180 116.225 111.580 ;
      RECT 151.430 111.180 151.830 111.580 ;
      RECT 123.205 111.980 123.605 112.380 ;
      RECT 155.430 111.980 155.830 112.380 ;
      RECT 130.465 112.780 130.865 113.180 ;
      RECT 159.430 112.780 159.830 113.180 ;
  END
END serldo

END LIBRARY
