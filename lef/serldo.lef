VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO serldo
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN serldo 0 0 ;
  SIZE 275.010 BY 138.050 ;
  PIN VIN
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 0.000 129.050 275.010 132.050 ;
    END
  END VIN
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 0.000 0.000 202.410 1.600 ;
    END
  END VSS
  PIN VREF
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met4 ;
        RECT 178.750 99.160 179.150 138.050 ;
    END
  END VREF
  PIN VOUT
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 208.410 0.000 273.010 2.165 ;
    END
  END VOUT
  PIN TRIM0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 109.330 114.140 109.730 138.050 ;
    END
  END TRIM0
  PIN TRIM1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 113.330 114.140 113.730 138.050 ;
    END
  END TRIM1
  PIN TRIM2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 117.330 114.140 117.730 138.050 ;
    END
  END TRIM2
  PIN TRIM3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 121.330 114.140 121.730 138.050 ;
    END
  END TRIM3
  PIN TRIM4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 125.330 114.140 125.730 138.050 ;
    END
  END TRIM4
  OBS
    LAYER li1 ;
      RECT 0.125 1.790 24.335 127.970 ;
      RECT 27.640 1.790 202.230 112.340 ;
      RECT 206.590 72.255 245.980 104.885 ;
    LAYER met1 ;
      RECT 0.125 1.790 24.335 127.970 ;
      RECT 27.640 1.790 202.230 112.340 ;
      RECT 206.590 72.255 245.980 104.885 ;
      RECT 0.000 0.000 202.410 2.000 ;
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
    LAYER met2 ;
      RECT 5.160 3.655 22.690 81.725 ;
      RECT 28.645 2.825 196.365 114.325 ;
      RECT 206.860 96.065 254.260 104.885 ;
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
      RECT 11.725 127.605 12.025 130.735 ;
      RECT 11.725 130.365 12.025 130.735 ;
      RECT 16.225 127.605 16.525 130.735 ;
      RECT 16.225 130.365 16.525 130.735 ;
      RECT 20.725 127.605 21.025 130.735 ;
      RECT 20.725 130.365 21.025 130.735 ;
      RECT 138.280 111.975 138.580 130.735 ;
      RECT 138.280 130.365 138.580 130.735 ;
      RECT 149.080 111.975 149.380 130.735 ;
      RECT 149.080 130.365 149.380 130.735 ;
      RECT 161.180 111.975 161.480 130.735 ;
      RECT 161.180 130.365 161.480 130.735 ;
      RECT 104.225 84.805 104.525 136.735 ;
      RECT 104.225 136.365 104.525 136.735 ;
    LAYER met3 ;
      RECT 5.110 6.380 24.115 70.350 ;
      RECT 28.705 34.890 196.415 114.340 ;
      RECT 206.410 1.665 275.010 105.065 ;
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
      RECT 11.675 130.350 12.075 130.750 ;
      RECT 16.175 130.350 16.575 130.750 ;
      RECT 20.675 130.350 21.075 130.750 ;
      RECT 138.230 130.350 138.630 130.750 ;
      RECT 149.030 130.350 149.430 130.750 ;
      RECT 161.130 130.350 161.530 130.750 ;
      RECT 206.410 103.065 275.010 129.150 ;
      RECT 171.550 132.750 171.950 133.150 ;
      RECT 174.750 133.950 175.150 134.350 ;
      RECT 177.150 135.150 177.550 135.550 ;
      RECT 23.715 132.650 171.950 133.250 ;
      RECT 23.715 132.750 24.115 133.150 ;
      RECT 174.750 133.850 203.610 134.450 ;
      RECT 203.210 133.950 203.610 134.350 ;
      RECT 203.210 99.770 203.610 100.170 ;
      RECT 203.210 99.670 206.810 100.270 ;
      RECT 177.150 135.050 204.810 135.650 ;
      RECT 204.410 135.150 204.810 135.550 ;
      RECT 215.550 101.765 215.950 102.165 ;
      RECT 215.550 136.350 215.950 136.750 ;
      RECT 104.175 136.350 104.575 136.750 ;
      RECT 104.175 136.250 215.950 136.850 ;
    LAYER met4 ;
      RECT 15.335 6.380 24.515 70.350 ;
      RECT 109.330 44.680 179.950 114.340 ;
      RECT 206.410 2.060 274.615 102.670 ;
      RECT 171.550 77.960 171.950 133.150 ;
      RECT 171.550 132.750 171.950 133.150 ;
      RECT 174.750 78.760 175.150 134.350 ;
      RECT 174.750 133.950 175.150 134.350 ;
      RECT 177.150 97.760 177.550 135.550 ;
      RECT 177.150 135.150 177.550 135.550 ;
      RECT 23.715 132.750 24.115 133.150 ;
      RECT 23.715 66.150 24.115 133.150 ;
      RECT 203.210 133.950 203.610 134.350 ;
      RECT 203.210 99.770 203.610 134.350 ;
      RECT 203.210 99.770 203.610 100.170 ;
      RECT 204.410 135.150 204.810 135.550 ;
      RECT 204.410 63.165 204.810 135.550 ;
      RECT 204.410 63.065 206.810 63.665 ;
      RECT 215.550 101.765 215.950 102.165 ;
      RECT 215.550 101.765 215.950 136.750 ;
      RECT 215.550 136.350 215.950 136.750 ;
  END
END serldo

END LIBRARY
