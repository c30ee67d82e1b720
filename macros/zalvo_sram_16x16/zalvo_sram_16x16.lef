VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# Signal pins on the Metal4 tracks of platforms/ihp-sg13g2/make_tracks.tcl; size on the CoreSite grid.
MACRO zalvo_sram_16x16
  CLASS BLOCK ;
  FOREIGN zalvo_sram_16x16 0 0 ;
  ORIGIN 0 0 ;
  SIZE 134.400 BY 204.120 ;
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
  PIN ADDR[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 9.560 0.000 9.760 0.800 ;
    END
  END ADDR[3]
  PIN ADDR[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 10.400 0.000 10.600 0.800 ;
    END
  END ADDR[2]
  PIN ADDR[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 11.240 0.000 11.440 0.800 ;
    END
  END ADDR[1]
  PIN ADDR[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 12.500 0.000 12.700 0.800 ;
    END
  END ADDR[0]
  PIN DIN[15]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 115.820 0.000 116.020 0.800 ;
    END
  END DIN[15]
  PIN DIN[14]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 108.680 0.000 108.880 0.800 ;
    END
  END DIN[14]
  PIN DIN[13]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 105.740 0.000 105.940 0.800 ;
    END
  END DIN[13]
  PIN DIN[12]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 99.020 0.000 99.220 0.800 ;
    END
  END DIN[12]
  PIN DIN[11]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 96.080 0.000 96.280 0.800 ;
    END
  END DIN[11]
  PIN DIN[10]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 89.360 0.000 89.560 0.800 ;
    END
  END DIN[10]
  PIN DIN[9]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 86.420 0.000 86.620 0.800 ;
    END
  END DIN[9]
  PIN DIN[8]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 79.700 0.000 79.900 0.800 ;
    END
  END DIN[8]
  PIN DIN[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 76.340 0.000 76.540 0.800 ;
    END
  END DIN[7]
  PIN DIN[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 69.620 0.000 69.820 0.800 ;
    END
  END DIN[6]
  PIN DIN[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 66.680 0.000 66.880 0.800 ;
    END
  END DIN[5]
  PIN DIN[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 59.960 0.000 60.160 0.800 ;
    END
  END DIN[4]
  PIN DIN[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 57.020 0.000 57.220 0.800 ;
    END
  END DIN[3]
  PIN DIN[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 50.300 0.000 50.500 0.800 ;
    END
  END DIN[2]
  PIN DIN[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 47.360 0.000 47.560 0.800 ;
    END
  END DIN[1]
  PIN DIN[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 40.220 0.000 40.420 0.800 ;
    END
  END DIN[0]
  PIN DOUT[15]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 113.720 0.000 113.920 0.800 ;
    END
  END DOUT[15]
  PIN DOUT[14]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 110.780 0.000 110.980 0.800 ;
    END
  END DOUT[14]
  PIN DOUT[13]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 104.060 0.000 104.260 0.800 ;
    END
  END DOUT[13]
  PIN DOUT[12]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 101.120 0.000 101.320 0.800 ;
    END
  END DOUT[12]
  PIN DOUT[11]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 93.980 0.000 94.180 0.800 ;
    END
  END DOUT[11]
  PIN DOUT[10]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 91.460 0.000 91.660 0.800 ;
    END
  END DOUT[10]
  PIN DOUT[9]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 84.320 0.000 84.520 0.800 ;
    END
  END DOUT[9]
  PIN DOUT[8]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 81.380 0.000 81.580 0.800 ;
    END
  END DOUT[8]
  PIN DOUT[7]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 74.660 0.000 74.860 0.800 ;
    END
  END DOUT[7]
  PIN DOUT[6]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 71.720 0.000 71.920 0.800 ;
    END
  END DOUT[6]
  PIN DOUT[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 64.580 0.000 64.780 0.800 ;
    END
  END DOUT[5]
  PIN DOUT[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 62.060 0.000 62.260 0.800 ;
    END
  END DOUT[4]
  PIN DOUT[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 54.920 0.000 55.120 0.800 ;
    END
  END DOUT[3]
  PIN DOUT[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 51.980 0.000 52.180 0.800 ;
    END
  END DOUT[2]
  PIN DOUT[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 45.260 0.000 45.460 0.800 ;
    END
  END DOUT[1]
  PIN DOUT[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 42.320 0.000 42.520 0.800 ;
    END
  END DOUT[0]
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal5 ;
        RECT 3.000 0.000 5.000 202.500 ;
      LAYER Metal5 ;
        RECT 126.430 0.000 128.430 202.500 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal5 ;
        RECT 0.500 0.000 2.500 202.500 ;
      LAYER Metal5 ;
        RECT 128.930 0.000 130.930 202.500 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 134.400 204.120 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 134.400 204.120 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 134.400 204.120 ;
    LAYER Metal4 ;
      RECT 0.000 0.800 134.400 204.120 ;
  END
END zalvo_sram_16x16

END LIBRARY
