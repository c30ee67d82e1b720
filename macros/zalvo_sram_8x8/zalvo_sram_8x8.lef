VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# Signal pins on the Metal4 tracks of platforms/ihp-sg13g2/make_tracks.tcl; size on the CoreSite grid.
MACRO zalvo_sram_8x8
  CLASS BLOCK ;
  FOREIGN zalvo_sram_8x8 0 0 ;
  ORIGIN 0 0 ;
  SIZE 90.720 BY 143.640 ;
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
  PIN ADDR[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 9.560 0.000 9.760 0.800 ;
    END
  END ADDR[2]
  PIN ADDR[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 10.400 0.000 10.600 0.800 ;
    END
  END ADDR[1]
  PIN ADDR[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 11.240 0.000 11.440 0.800 ;
    END
  END ADDR[0]
  PIN DIN[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 74.660 0.000 74.860 0.800 ;
    END
  END DIN[7]
  PIN DIN[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 67.940 0.000 68.140 0.800 ;
    END
  END DIN[6]
  PIN DIN[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 64.580 0.000 64.780 0.800 ;
    END
  END DIN[5]
  PIN DIN[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 57.860 0.000 58.060 0.800 ;
    END
  END DIN[4]
  PIN DIN[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 54.920 0.000 55.120 0.800 ;
    END
  END DIN[3]
  PIN DIN[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 48.200 0.000 48.400 0.800 ;
    END
  END DIN[2]
  PIN DIN[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 45.260 0.000 45.460 0.800 ;
    END
  END DIN[1]
  PIN DIN[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6720 ;
    PORT
      LAYER Metal4 ;
        RECT 38.540 0.000 38.740 0.800 ;
    END
  END DIN[0]
  PIN DOUT[7]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 72.560 0.000 72.760 0.800 ;
    END
  END DOUT[7]
  PIN DOUT[6]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 69.620 0.000 69.820 0.800 ;
    END
  END DOUT[6]
  PIN DOUT[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 62.900 0.000 63.100 0.800 ;
    END
  END DOUT[5]
  PIN DOUT[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 59.960 0.000 60.160 0.800 ;
    END
  END DOUT[4]
  PIN DOUT[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 52.820 0.000 53.020 0.800 ;
    END
  END DOUT[3]
  PIN DOUT[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 50.300 0.000 50.500 0.800 ;
    END
  END DOUT[2]
  PIN DOUT[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 43.160 0.000 43.360 0.800 ;
    END
  END DOUT[1]
  PIN DOUT[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3400 ;
    PORT
      LAYER Metal4 ;
        RECT 40.220 0.000 40.420 0.800 ;
    END
  END DOUT[0]
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal5 ;
        RECT 3.000 0.000 5.000 142.500 ;
      LAYER Metal5 ;
        RECT 85.310 0.000 87.310 142.500 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal5 ;
        RECT 0.500 0.000 2.500 142.500 ;
      LAYER Metal5 ;
        RECT 87.810 0.000 89.810 142.500 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 90.720 143.640 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 90.720 143.640 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 90.720 143.640 ;
    LAYER Metal4 ;
      RECT 0.000 0.800 90.720 143.640 ;
  END
END zalvo_sram_8x8

END LIBRARY
