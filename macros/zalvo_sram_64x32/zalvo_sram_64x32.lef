VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# Signal pins on the Metal4 tracks of platforms/ihp-sg13g2/make_tracks.tcl; size on the CoreSite grid.
MACRO zalvo_sram_64x32
  CLASS BLOCK ;
  FOREIGN zalvo_sram_64x32 0 0 ;
  ORIGIN 0 0 ;
  SIZE 218.400 BY 517.860 ;
  SYMMETRY X Y ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.9200 ;
    PORT
      LAYER Metal4 ;
        RECT 6.200 0.000 6.400 0.800 ;
    END
  END CLK
  PIN CE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 7.460 0.000 7.660 0.800 ;
    END
  END CE
  PIN WE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 8.300 0.000 8.500 0.800 ;
    END
  END WE
  PIN ADDR[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 9.560 0.000 9.760 0.800 ;
    END
  END ADDR[5]
  PIN ADDR[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 10.400 0.000 10.600 0.800 ;
    END
  END ADDR[4]
  PIN ADDR[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 11.240 0.000 11.440 0.800 ;
    END
  END ADDR[3]
  PIN ADDR[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 12.500 0.000 12.700 0.800 ;
    END
  END ADDR[2]
  PIN ADDR[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 13.340 0.000 13.540 0.800 ;
    END
  END ADDR[1]
  PIN ADDR[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 14.600 0.000 14.800 0.800 ;
    END
  END ADDR[0]
  PIN DIN[31]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 199.820 0.000 200.020 0.800 ;
    END
  END DIN[31]
  PIN DIN[30]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 193.100 0.000 193.300 0.800 ;
    END
  END DIN[30]
  PIN DIN[29]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 190.160 0.000 190.360 0.800 ;
    END
  END DIN[29]
  PIN DIN[28]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 183.440 0.000 183.640 0.800 ;
    END
  END DIN[28]
  PIN DIN[27]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 180.500 0.000 180.700 0.800 ;
    END
  END DIN[27]
  PIN DIN[26]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 173.360 0.000 173.560 0.800 ;
    END
  END DIN[26]
  PIN DIN[25]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 170.420 0.000 170.620 0.800 ;
    END
  END DIN[25]
  PIN DIN[24]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 163.700 0.000 163.900 0.800 ;
    END
  END DIN[24]
  PIN DIN[23]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 160.760 0.000 160.960 0.800 ;
    END
  END DIN[23]
  PIN DIN[22]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 154.040 0.000 154.240 0.800 ;
    END
  END DIN[22]
  PIN DIN[21]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 151.100 0.000 151.300 0.800 ;
    END
  END DIN[21]
  PIN DIN[20]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 144.380 0.000 144.580 0.800 ;
    END
  END DIN[20]
  PIN DIN[19]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 141.020 0.000 141.220 0.800 ;
    END
  END DIN[19]
  PIN DIN[18]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 134.300 0.000 134.500 0.800 ;
    END
  END DIN[18]
  PIN DIN[17]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 131.360 0.000 131.560 0.800 ;
    END
  END DIN[17]
  PIN DIN[16]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 124.640 0.000 124.840 0.800 ;
    END
  END DIN[16]
  PIN DIN[15]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 121.700 0.000 121.900 0.800 ;
    END
  END DIN[15]
  PIN DIN[14]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 114.980 0.000 115.180 0.800 ;
    END
  END DIN[14]
  PIN DIN[13]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 112.040 0.000 112.240 0.800 ;
    END
  END DIN[13]
  PIN DIN[12]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 104.900 0.000 105.100 0.800 ;
    END
  END DIN[12]
  PIN DIN[11]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 101.960 0.000 102.160 0.800 ;
    END
  END DIN[11]
  PIN DIN[10]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 95.240 0.000 95.440 0.800 ;
    END
  END DIN[10]
  PIN DIN[9]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 92.300 0.000 92.500 0.800 ;
    END
  END DIN[9]
  PIN DIN[8]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 85.580 0.000 85.780 0.800 ;
    END
  END DIN[8]
  PIN DIN[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 82.640 0.000 82.840 0.800 ;
    END
  END DIN[7]
  PIN DIN[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 75.920 0.000 76.120 0.800 ;
    END
  END DIN[6]
  PIN DIN[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 72.560 0.000 72.760 0.800 ;
    END
  END DIN[5]
  PIN DIN[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 65.840 0.000 66.040 0.800 ;
    END
  END DIN[4]
  PIN DIN[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 62.900 0.000 63.100 0.800 ;
    END
  END DIN[3]
  PIN DIN[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 56.180 0.000 56.380 0.800 ;
    END
  END DIN[2]
  PIN DIN[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 53.240 0.000 53.440 0.800 ;
    END
  END DIN[1]
  PIN DIN[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 46.520 0.000 46.720 0.800 ;
    END
  END DIN[0]
  PIN DOUT[31]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 197.720 0.000 197.920 0.800 ;
    END
  END DOUT[31]
  PIN DOUT[30]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 195.200 0.000 195.400 0.800 ;
    END
  END DOUT[30]
  PIN DOUT[29]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 188.060 0.000 188.260 0.800 ;
    END
  END DOUT[29]
  PIN DOUT[28]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 185.120 0.000 185.320 0.800 ;
    END
  END DOUT[28]
  PIN DOUT[27]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 178.400 0.000 178.600 0.800 ;
    END
  END DOUT[27]
  PIN DOUT[26]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 175.460 0.000 175.660 0.800 ;
    END
  END DOUT[26]
  PIN DOUT[25]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 168.740 0.000 168.940 0.800 ;
    END
  END DOUT[25]
  PIN DOUT[24]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 165.800 0.000 166.000 0.800 ;
    END
  END DOUT[24]
  PIN DOUT[23]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 158.660 0.000 158.860 0.800 ;
    END
  END DOUT[23]
  PIN DOUT[22]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 156.140 0.000 156.340 0.800 ;
    END
  END DOUT[22]
  PIN DOUT[21]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 149.000 0.000 149.200 0.800 ;
    END
  END DOUT[21]
  PIN DOUT[20]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 146.060 0.000 146.260 0.800 ;
    END
  END DOUT[20]
  PIN DOUT[19]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 139.340 0.000 139.540 0.800 ;
    END
  END DOUT[19]
  PIN DOUT[18]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 136.400 0.000 136.600 0.800 ;
    END
  END DOUT[18]
  PIN DOUT[17]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 129.260 0.000 129.460 0.800 ;
    END
  END DOUT[17]
  PIN DOUT[16]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 126.740 0.000 126.940 0.800 ;
    END
  END DOUT[16]
  PIN DOUT[15]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 119.600 0.000 119.800 0.800 ;
    END
  END DOUT[15]
  PIN DOUT[14]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 116.660 0.000 116.860 0.800 ;
    END
  END DOUT[14]
  PIN DOUT[13]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 109.940 0.000 110.140 0.800 ;
    END
  END DOUT[13]
  PIN DOUT[12]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 107.000 0.000 107.200 0.800 ;
    END
  END DOUT[12]
  PIN DOUT[11]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 100.280 0.000 100.480 0.800 ;
    END
  END DOUT[11]
  PIN DOUT[10]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 97.340 0.000 97.540 0.800 ;
    END
  END DOUT[10]
  PIN DOUT[9]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 90.200 0.000 90.400 0.800 ;
    END
  END DOUT[9]
  PIN DOUT[8]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 87.680 0.000 87.880 0.800 ;
    END
  END DOUT[8]
  PIN DOUT[7]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 80.540 0.000 80.740 0.800 ;
    END
  END DOUT[7]
  PIN DOUT[6]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 77.600 0.000 77.800 0.800 ;
    END
  END DOUT[6]
  PIN DOUT[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 70.880 0.000 71.080 0.800 ;
    END
  END DOUT[5]
  PIN DOUT[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 67.940 0.000 68.140 0.800 ;
    END
  END DOUT[4]
  PIN DOUT[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 60.800 0.000 61.000 0.800 ;
    END
  END DOUT[3]
  PIN DOUT[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 58.280 0.000 58.480 0.800 ;
    END
  END DOUT[2]
  PIN DOUT[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 51.140 0.000 51.340 0.800 ;
    END
  END DOUT[1]
  PIN DOUT[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 48.200 0.000 48.400 0.800 ;
    END
  END DOUT[0]
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal5 ;
        RECT 3.000 0.000 5.000 514.500 ;
      LAYER Metal5 ;
        RECT 210.670 0.000 212.670 514.500 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal5 ;
        RECT 0.500 0.000 2.500 514.500 ;
      LAYER Metal5 ;
        RECT 213.170 0.000 215.170 514.500 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 218.400 517.860 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 218.400 517.860 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 218.400 517.860 ;
    LAYER Metal4 ;
      RECT 0.000 0.800 218.400 517.860 ;
  END
END zalvo_sram_64x32

END LIBRARY
