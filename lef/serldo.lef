VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO serldo
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN serldo 0 0 ;
  SIZE 201.130 BY 138.050 ;
  PIN VIN
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 0.000 129.050 201.130 132.050 ;
    END
  END VIN
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 0.000 0.000 128.530 1.600 ;
    END
  END VSS
  PIN VREF
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met4 ;
        RECT 104.870 99.160 105.270 138.050 ;
    END
  END VREF
  PIN VOUT
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 134.530 0.000 199.130 2.165 ;
    END
  END VOUT
  OBS
    LAYER li1 ;
      RECT 0.125 1.790 24.335 127.970 ;
      RECT 27.640 1.790 128.350 112.340 ;
      RECT 132.710 72.255 172.100 104.885 ;
    LAYER met1 ;
      RECT 0.125 1.790 24.335 127.970 ;
      RECT 27.640 1.790 128.350 112.340 ;
      RECT 132.710 72.255 172.100 104.885 ;
      RECT 0.000 0.000 128.530 2.000 ;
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
    LAYER met2 ;
      RECT 5.160 3.655 22.690 81.725 ;
      RECT 30.345 3.665 122.485 114.325 ;
      RECT 132.980 96.065 180.380 104.885 ;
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
      RECT 11.725 127.605 12.025 130.735 ;
      RECT 11.725 130.365 12.025 130.735 ;
      RECT 16.225 127.605 16.525 130.735 ;
      RECT 16.225 130.365 16.525 130.735 ;
      RECT 20.725 127.605 21.025 130.735 ;
      RECT 20.725 130.365 21.025 130.735 ;
      RECT 64.400 111.975 64.700 130.735 ;
      RECT 64.400 130.365 64.700 130.735 ;
      RECT 75.200 111.975 75.500 130.735 ;
      RECT 75.200 130.365 75.500 130.735 ;
      RECT 87.300 111.975 87.600 130.735 ;
      RECT 87.300 130.365 87.600 130.735 ;
      RECT 30.345 84.805 30.645 136.735 ;
      RECT 30.345 136.365 30.645 136.735 ;
    LAYER met3 ;
      RECT 5.110 6.380 24.115 70.350 ;
      RECT 55.445 44.680 122.535 114.340 ;
      RECT 132.530 1.665 201.130 105.065 ;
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
      RECT 11.675 130.350 12.075 130.750 ;
      RECT 16.175 130.350 16.575 130.750 ;
      RECT 20.675 130.350 21.075 130.750 ;
      RECT 64.350 130.350 64.750 130.750 ;
      RECT 75.150 130.350 75.550 130.750 ;
      RECT 87.250 130.350 87.650 130.750 ;
      RECT 132.530 103.065 201.130 129.150 ;
      RECT 97.670 132.750 98.070 133.150 ;
      RECT 100.870 133.950 101.270 134.350 ;
      RECT 103.270 135.150 103.670 135.550 ;
      RECT 23.715 132.650 98.070 133.250 ;
      RECT 23.715 132.750 24.115 133.150 ;
      RECT 100.870 133.850 129.730 134.450 ;
      RECT 129.330 133.950 129.730 134.350 ;
      RECT 129.330 99.770 129.730 100.170 ;
      RECT 129.330 99.670 132.930 100.270 ;
      RECT 103.270 135.050 130.930 135.650 ;
      RECT 130.530 135.150 130.930 135.550 ;
      RECT 141.670 101.765 142.070 102.165 ;
      RECT 141.670 136.350 142.070 136.750 ;
      RECT 30.295 136.350 30.695 136.750 ;
      RECT 30.295 136.250 142.070 136.850 ;
    LAYER met4 ;
      RECT 15.335 6.380 24.515 70.350 ;
      RECT 97.670 44.680 106.070 114.340 ;
      RECT 132.530 2.060 200.735 102.670 ;
      RECT 97.670 77.960 98.070 133.150 ;
      RECT 97.670 132.750 98.070 133.150 ;
      RECT 100.870 78.760 101.270 134.350 ;
      RECT 100.870 133.950 101.270 134.350 ;
      RECT 103.270 97.760 103.670 135.550 ;
      RECT 103.270 135.150 103.670 135.550 ;
      RECT 23.715 132.750 24.115 133.150 ;
      RECT 23.715 66.150 24.115 133.150 ;
      RECT 129.330 133.950 129.730 134.350 ;
      RECT 129.330 99.770 129.730 134.350 ;
      RECT 129.330 99.770 129.730 100.170 ;
      RECT 130.530 135.150 130.930 135.550 ;
      RECT 130.530 63.165 130.930 135.550 ;
      RECT 130.530 63.065 132.930 63.665 ;
      RECT 141.670 101.765 142.070 102.165 ;
      RECT 141.670 101.765 142.070 136.750 ;
      RECT 141.670 136.350 142.070 136.750 ;
  END
END serldo

END LIBRARY
