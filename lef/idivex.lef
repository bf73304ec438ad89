VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
SITE IdivexSite
  CLASS CORE ;
  SYMMETRY X ;
  SIZE 0.480 BY 18.480 ;
END IdivexSite
MACRO idx_tap
  CLASS CORE WELLTAP ;
  FOREIGN idx_tap ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY 18.480 ;
  SYMMETRY X ;
  SITE IdivexSite ;
  PIN VCC
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 17.220 2.880 19.740 ;
    END
  END VCC
  PIN VEE
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -1.260 2.880 1.260 ;
    END
  END VEE
  PIN BIAS
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.940 2.880 3.780 ;
    END
  END BIAS
  OBS
      LAYER GatPoly ;
        RECT 0.360 0.190 2.520 0.780 ;
  END
END idx_tap
MACRO idx_fill_1
  CLASS CORE SPACER ;
  FOREIGN idx_fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 18.480 ;
  SYMMETRY X ;
  SITE IdivexSite ;
  PIN VCC
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 17.220 0.480 19.740 ;
    END
  END VCC
  PIN VEE
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -1.260 0.480 1.260 ;
    END
  END VEE
  PIN BIAS
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.940 0.480 3.780 ;
    END
  END BIAS
END idx_fill_1
MACRO idx_fill_4
  CLASS CORE SPACER ;
  FOREIGN idx_fill_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 18.480 ;
  SYMMETRY X ;
  SITE IdivexSite ;
  PIN VCC
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 17.220 1.920 19.740 ;
    END
  END VCC
  PIN VEE
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -1.260 1.920 1.260 ;
    END
  END VEE
  PIN BIAS
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.940 1.920 3.780 ;
    END
  END BIAS
END idx_fill_4
MACRO idx_rload
  CLASS CORE ;
  FOREIGN idx_rload ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.640 BY 18.480 ;
  SYMMETRY X ;
  SITE IdivexSite ;
  PIN VCC
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 17.220 8.640 19.740 ;
    END
  END VCC
  PIN VEE
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -1.260 8.640 1.260 ;
    END
  END VEE
  PIN BIAS
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.940 8.640 3.780 ;
    END
  END BIAS
  PIN OP
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.540 11.000 1.380 17.640 ;
    END
  END OP
  PIN ON
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.260 11.000 8.100 17.640 ;
    END
  END ON
  OBS
      LAYER GatPoly ;
        RECT 0.360 0.190 8.280 16.920 ;
      LAYER Metal1 ;
        RECT 0.540 14.170 8.100 17.040 ;
  END
END idx_rload
MACRO idx_tail
  CLASS CORE ;
  FOREIGN idx_tail ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.080 BY 18.480 ;
  SYMMETRY X ;
  SITE IdivexSite ;
  PIN VCC
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 17.220 10.080 19.740 ;
    END
  END VCC
  PIN VEE
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -1.260 10.080 1.260 ;
    END
  END VEE
  PIN BIAS
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.940 10.080 3.780 ;
    END
  END BIAS
  PIN T
    USE SIGNAL ;
    ANTENNADIFFAREA 0.555000 ;
    PORT
      LAYER Metal2 ;
        RECT 3.420 11.000 4.260 17.640 ;
    END
  END T
  OBS
      LAYER GatPoly ;
        RECT 0.360 0.190 9.720 10.910 ;
      LAYER Metal1 ;
        RECT 0.520 1.440 8.780 12.110 ;
      LAYER Metal2 ;
        RECT 2.705 3.050 8.730 8.100 ;
  END
END idx_tail
MACRO idx_pair
  CLASS CORE ;
  FOREIGN idx_pair ;
  ORIGIN 0.000 0.000 ;
  SIZE 17.280 BY 18.480 ;
  SYMMETRY X ;
  SITE IdivexSite ;
  PIN VCC
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 17.220 17.280 19.740 ;
    END
  END VCC
  PIN VEE
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -1.260 17.280 1.260 ;
    END
  END VEE
  PIN BIAS
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.940 17.280 3.780 ;
    END
  END BIAS
  PIN E
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.220 6.930 9.060 17.640 ;
    END
  END E
  PIN C1
    USE SIGNAL ;
    ANTENNADIFFAREA 0.555000 ;
    PORT
      LAYER Metal2 ;
        RECT 4.380 11.000 5.220 17.640 ;
    END
  END C1
  PIN C2
    USE SIGNAL ;
    ANTENNADIFFAREA 0.555000 ;
    PORT
      LAYER Metal2 ;
        RECT 12.060 11.000 12.900 17.640 ;
    END
  END C2
  PIN B1
    USE SIGNAL ;
    ANTENNAGATEAREA 5.571800 ;
    PORT
      LAYER Metal2 ;
        RECT 0.750 3.790 1.170 17.640 ;
    END
  END B1
  PIN B2
    USE SIGNAL ;
    ANTENNAGATEAREA 5.571800 ;
    PORT
      LAYER Metal2 ;
        RECT 16.110 3.790 16.530 17.640 ;
    END
  END B2
  OBS
      LAYER GatPoly ;
        RECT 0.360 0.190 16.920 10.910 ;
      LAYER Metal1 ;
        RECT 1.480 1.440 15.440 12.110 ;
      LAYER Metal2 ;
        RECT 1.380 6.720 8.010 8.100 ;
        RECT 9.270 6.720 15.900 8.100 ;
        RECT 1.380 3.790 15.900 6.720 ;
  END
END idx_pair
MACRO idx_bleed
  CLASS CORE ;
  FOREIGN idx_bleed ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 18.480 ;
  SYMMETRY X ;
  SITE IdivexSite ;
  PIN VCC
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 17.220 1.920 19.740 ;
    END
  END VCC
  PIN VEE
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -1.260 1.920 1.260 ;
    END
  END VEE
  PIN BIAS
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.940 1.920 3.780 ;
    END
  END BIAS
  PIN A
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.270 10.940 0.690 17.640 ;
    END
  END A
  PIN B
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.230 11.000 1.650 17.640 ;
    END
  END B
  OBS
      LAYER GatPoly ;
        RECT 0.360 0.190 1.560 16.660 ;
      LAYER Metal1 ;
        RECT 0.270 10.940 1.650 16.720 ;
  END
END idx_bleed
MACRO idx_latch
  CLASS CORE ;
  FOREIGN idx_latch ;
  ORIGIN 0.000 0.000 ;
  SIZE 53.760 BY 18.480 ;
  SYMMETRY X ;
  SITE IdivexSite ;
  PIN VCC
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 17.220 53.760 19.740 ;
    END
  END VCC
  PIN VEE
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -1.260 53.760 1.260 ;
    END
  END VEE
  PIN BIAS
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.940 53.760 3.780 ;
    END
  END BIAS
  PIN D
    USE SIGNAL ;
    ANTENNAGATEAREA 5.571800 ;
    PORT
      LAYER Metal2 ;
        RECT 6.030 0.300 6.450 6.400 ;
    END
  END D
  PIN DN
    USE SIGNAL ;
    ANTENNAGATEAREA 5.571800 ;
    PORT
      LAYER Metal2 ;
        RECT 22.350 0.300 22.770 6.400 ;
    END
  END DN
  PIN CK
    USE SIGNAL ;
    ANTENNAGATEAREA 5.571800 ;
    PORT
      LAYER Metal2 ;
        RECT 29.070 5.980 29.490 17.640 ;
    END
  END CK
  PIN CKN
    USE SIGNAL ;
    ANTENNAGATEAREA 5.571800 ;
    PORT
      LAYER Metal2 ;
        RECT 38.670 5.980 39.090 17.640 ;
    END
  END CKN
  PIN Q
    USE SIGNAL ;
    ANTENNAGATEAREA 5.571800 ;
    ANTENNADIFFAREA 1.110000 ;
    PORT
      LAYER Metal2 ;
        RECT 12.900 0.300 13.200 6.190 ;
    END
  END Q
  PIN QN
    USE SIGNAL ;
    ANTENNAGATEAREA 5.571800 ;
    ANTENNADIFFAREA 1.110000 ;
    PORT
      LAYER Metal2 ;
        RECT 15.600 0.300 15.900 6.190 ;
    END
  END QN
  OBS
      LAYER GatPoly ;
        RECT 0.360 0.190 53.400 13.550 ;
      LAYER Metal1 ;
        RECT 1.480 1.440 52.830 17.040 ;
      LAYER Metal2 ;
        RECT 3.665 6.610 28.860 14.750 ;
        RECT 3.665 3.050 5.820 6.610 ;
        RECT 6.660 6.400 22.140 6.610 ;
        RECT 6.660 3.050 12.690 6.400 ;
        RECT 13.410 3.050 15.390 6.400 ;
        RECT 16.110 3.050 22.140 6.400 ;
        RECT 22.980 5.770 28.860 6.610 ;
        RECT 29.700 5.770 38.460 14.750 ;
        RECT 39.300 5.770 51.980 14.750 ;
        RECT 22.980 3.050 51.980 5.770 ;
      LAYER Metal3 ;
        RECT 3.940 4.850 45.405 11.470 ;
      LAYER Metal4 ;
        RECT 3.940 4.850 37.875 10.600 ;
      LAYER Metal5 ;
        RECT 10.480 6.680 37.940 10.600 ;
  END
END idx_latch
MACRO idx_efbuf
  CLASS CORE ;
  FOREIGN idx_efbuf ;
  ORIGIN 0.000 0.000 ;
  SIZE 21.600 BY 18.480 ;
  SYMMETRY X ;
  SITE IdivexSite ;
  PIN VCC
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 17.220 21.600 19.740 ;
    END
  END VCC
  PIN VEE
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -1.260 21.600 1.260 ;
    END
  END VEE
  PIN BIAS
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.940 21.600 3.780 ;
    END
  END BIAS
  PIN OUTP
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.180 7.030 10.020 17.640 ;
    END
  END OUTP
  PIN INP
    USE SIGNAL ;
    ANTENNAGATEAREA 5.571800 ;
    PORT
      LAYER Metal2 ;
        RECT 2.670 5.980 3.090 15.120 ;
    END
  END INP
  PIN OUTN
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.580 7.030 12.420 17.640 ;
    END
  END OUTN
  PIN INN
    USE SIGNAL ;
    ANTENNAGATEAREA 5.571800 ;
    PORT
      LAYER Metal2 ;
        RECT 18.510 5.980 18.930 15.120 ;
    END
  END INN
  OBS
      LAYER GatPoly ;
        RECT 0.360 0.190 21.240 12.710 ;
      LAYER Metal1 ;
        RECT 1.480 1.440 20.000 17.040 ;
      LAYER Metal2 ;
        RECT 3.665 6.820 8.970 13.470 ;
        RECT 10.230 6.820 11.370 13.470 ;
        RECT 12.630 6.820 17.815 13.470 ;
        RECT 3.665 6.545 17.815 6.820 ;
  END
END idx_efbuf
MACRO idx_ef
  CLASS CORE ;
  FOREIGN idx_ef ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.960 BY 18.480 ;
  SYMMETRY X ;
  SITE IdivexSite ;
  PIN VCC
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 17.220 12.960 19.740 ;
    END
  END VCC
  PIN VEE
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -1.260 12.960 1.260 ;
    END
  END VEE
  PIN BIAS
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.940 12.960 3.780 ;
    END
  END BIAS
  PIN OUT
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.940 7.030 3.780 17.640 ;
    END
  END OUT
  PIN IN
    USE SIGNAL ;
    ANTENNAGATEAREA 5.571800 ;
    PORT
      LAYER Metal2 ;
        RECT 9.870 0.300 10.290 6.400 ;
    END
  END IN
  OBS
      LAYER GatPoly ;
        RECT 0.360 0.190 12.600 12.480 ;
      LAYER Metal1 ;
        RECT 2.820 1.440 11.480 17.040 ;
      LAYER Metal2 ;
        RECT 3.990 6.820 9.295 8.220 ;
        RECT 2.860 6.545 9.295 6.820 ;
  END
END idx_ef
MACRO idx_bias
  CLASS CORE ;
  FOREIGN idx_bias ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.960 BY 18.480 ;
  SYMMETRY X ;
  SITE IdivexSite ;
  PIN VCC
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 17.220 12.960 19.740 ;
    END
  END VCC
  PIN VEE
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -1.260 12.960 1.260 ;
    END
  END VEE
  PIN BIAS
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.940 12.960 3.780 ;
    END
  END BIAS
  OBS
      LAYER GatPoly ;
        RECT 0.360 0.190 12.600 12.860 ;
      LAYER Metal1 ;
        RECT 0.480 1.440 11.780 17.040 ;
      LAYER Metal2 ;
        RECT 0.520 1.560 11.690 11.910 ;
  END
END idx_bias
MACRO idx_div2
  CLASS BLOCK ;
  FOREIGN idx_div2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 85.440 BY 36.960 ;
  SYMMETRY X ;
  SITE IdivexSite ;
  PIN VCC
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -1.260 85.440 1.260 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 35.700 85.440 38.220 ;
    END
  END VCC
  PIN VEE
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 17.220 85.440 19.740 ;
    END
  END VEE
  PIN BIAS
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 14.700 85.440 15.540 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 21.420 85.440 22.260 ;
    END
  END BIAS
  PIN CK
    USE SIGNAL ;
    ANTENNAGATEAREA 11.143600 ;
    PORT
      LAYER Metal2 ;
        RECT 27.150 0.840 27.570 12.500 ;
    END
  END CK
  PIN CKN
    USE SIGNAL ;
    ANTENNAGATEAREA 11.143600 ;
    PORT
      LAYER Metal2 ;
        RECT 17.550 0.840 17.970 12.500 ;
    END
  END CKN
  PIN OUTP
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 18.780 25.510 19.620 36.120 ;
    END
  END OUTP
  PIN OUTN
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 65.820 0.840 66.660 11.450 ;
    END
  END OUTN
  OBS
      LAYER GatPoly ;
        RECT 0.360 4.930 85.080 32.030 ;
      LAYER Metal1 ;
        RECT 3.360 19.920 81.630 35.520 ;
        RECT 3.360 1.440 81.630 17.040 ;
      LAYER Metal2 ;
        RECT 0.390 37.560 1.610 37.570 ;
        RECT 83.830 37.560 85.050 37.570 ;
        RECT 0.300 36.960 1.700 37.560 ;
        RECT 83.740 36.960 85.140 37.560 ;
        RECT 0.300 36.330 85.140 36.960 ;
        RECT 0.300 25.300 18.570 36.330 ;
        RECT 19.830 25.300 85.140 36.330 ;
        RECT 0.300 12.710 85.140 25.300 ;
        RECT 0.300 0.630 17.340 12.710 ;
        RECT 18.180 0.630 26.940 12.710 ;
        RECT 27.780 11.660 85.140 12.710 ;
        RECT 27.780 0.630 65.610 11.660 ;
        RECT 66.870 0.630 85.140 11.660 ;
        RECT 0.300 0.000 85.140 0.630 ;
        RECT 0.300 -0.600 1.700 0.000 ;
        RECT 83.740 -0.600 85.140 0.000 ;
        RECT 0.390 -0.610 1.610 -0.600 ;
        RECT 83.830 -0.610 85.050 -0.600 ;
      LAYER Metal3 ;
        RECT 11.235 22.470 78.610 36.070 ;
        RECT 11.235 15.750 78.610 21.210 ;
        RECT 11.235 0.890 78.610 14.490 ;
      LAYER Metal4 ;
        RECT 2.030 0.890 78.610 36.070 ;
      LAYER Metal5 ;
        RECT 18.700 7.880 66.740 29.080 ;
  END
END idx_div2
MACRO idx_latch_row
  CLASS CORE ;
  FOREIGN idx_latch_row ;
  ORIGIN 0.000 0.000 ;
  SIZE 72.480 BY 18.480 ;
  SYMMETRY X ;
  SITE IdivexSite ;
  PIN VCC
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 17.220 72.480 19.740 ;
    END
  END VCC
  PIN VEE
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -1.260 72.480 1.260 ;
    END
  END VEE
  PIN BIAS
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.940 72.480 3.780 ;
    END
  END BIAS
  PIN D
    USE SIGNAL ;
    ANTENNAGATEAREA 5.571800 ;
    PORT
      LAYER Metal2 ;
        RECT 9.390 3.790 9.810 17.640 ;
    END
  END D
  PIN DN
    USE SIGNAL ;
    ANTENNAGATEAREA 5.571800 ;
    PORT
      LAYER Metal2 ;
        RECT 24.750 3.790 25.170 17.640 ;
    END
  END DN
  PIN CK
    USE SIGNAL ;
    ANTENNAGATEAREA 5.571800 ;
    PORT
      LAYER Metal2 ;
        RECT 45.870 3.790 46.290 17.640 ;
    END
  END CK
  PIN CKN
    USE SIGNAL ;
    ANTENNAGATEAREA 5.571800 ;
    PORT
      LAYER Metal2 ;
        RECT 61.230 3.790 61.650 17.640 ;
    END
  END CKN
  PIN Q
    USE SIGNAL ;
    ANTENNAGATEAREA 5.571800 ;
    ANTENNADIFFAREA 1.110000 ;
    PORT
      LAYER Metal2 ;
        RECT 0.540 11.000 1.380 17.640 ;
    END
  END Q
  PIN QN
    USE SIGNAL ;
    ANTENNAGATEAREA 5.571800 ;
    ANTENNADIFFAREA 1.110000 ;
    PORT
      LAYER Metal2 ;
        RECT 7.260 11.000 8.100 17.640 ;
    END
  END QN
  OBS
      LAYER GatPoly ;
        RECT 0.360 0.190 72.120 16.920 ;
      LAYER Metal1 ;
        RECT 0.540 1.440 71.180 17.040 ;
      LAYER Metal2 ;
        RECT 10.020 3.580 24.540 17.640 ;
        RECT 25.380 3.580 45.660 17.640 ;
        RECT 46.500 3.580 61.020 17.640 ;
        RECT 61.860 3.580 71.130 17.640 ;
        RECT 9.810 3.050 71.130 3.580 ;
      LAYER Metal3 ;
        RECT 0.590 11.760 66.610 17.640 ;
  END
END idx_latch_row
MACRO idx_div2_row
  CLASS BLOCK ;
  FOREIGN idx_div2_row ;
  ORIGIN 0.000 0.000 ;
  SIZE 185.280 BY 18.480 ;
  SYMMETRY X ;
  SITE IdivexSite ;
  PIN VCC
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 17.220 185.280 19.740 ;
    END
  END VCC
  PIN VEE
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -1.260 185.280 1.260 ;
    END
  END VEE
  PIN BIAS
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.940 185.280 3.780 ;
    END
  END BIAS
  PIN CK
    USE SIGNAL ;
    ANTENNAGATEAREA 11.143600 ;
    PORT
      LAYER Metal2 ;
        RECT 42.030 3.790 42.450 17.640 ;
    END
  END CK
  PIN CKN
    USE SIGNAL ;
    ANTENNAGATEAREA 11.143600 ;
    PORT
      LAYER Metal2 ;
        RECT 26.670 3.790 27.090 17.640 ;
    END
  END CKN
  PIN OUTP
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 97.500 7.030 98.340 17.640 ;
    END
  END OUTP
  PIN OUTN
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 99.900 7.030 100.740 17.640 ;
    END
  END OUTN
  OBS
      LAYER GatPoly ;
        RECT 0.360 0.190 184.920 16.920 ;
      LAYER Metal1 ;
        RECT 3.360 1.440 181.100 17.040 ;
      LAYER Metal2 ;
        RECT 3.400 3.580 26.460 17.640 ;
        RECT 27.300 3.580 41.820 17.640 ;
        RECT 42.660 6.820 97.290 17.640 ;
        RECT 98.550 6.820 99.690 17.640 ;
        RECT 100.950 6.820 181.050 17.640 ;
        RECT 42.660 3.580 181.050 6.820 ;
        RECT 3.400 1.560 181.050 3.580 ;
      LAYER Metal3 ;
        RECT 21.710 11.760 176.530 17.640 ;
      LAYER Metal4 ;
        RECT 26.630 11.300 171.610 17.470 ;
      LAYER Metal5 ;
        RECT 26.630 11.300 171.610 17.050 ;
  END
END idx_div2_row
MACRO idx_pair_sp
  CLASS CORE ;
  FOREIGN idx_pair_sp ;
  ORIGIN 0.000 0.000 ;
  SIZE 19.680 BY 18.480 ;
  SYMMETRY X ;
  SITE IdivexSite ;
  PIN VCC
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 17.220 19.680 19.740 ;
    END
  END VCC
  PIN VEE
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -1.260 19.680 1.260 ;
    END
  END VEE
  PIN BIAS
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.940 19.680 3.780 ;
    END
  END BIAS
  PIN E
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.180 6.930 10.020 17.640 ;
    END
  END E
  PIN C1
    USE SIGNAL ;
    ANTENNADIFFAREA 0.555000 ;
    PORT
      LAYER Metal2 ;
        RECT 4.380 11.000 5.220 17.640 ;
    END
  END C1
  PIN C2
    USE SIGNAL ;
    ANTENNADIFFAREA 0.555000 ;
    PORT
      LAYER Metal2 ;
        RECT 14.460 11.000 15.300 17.640 ;
    END
  END C2
  PIN B1
    USE SIGNAL ;
    ANTENNAGATEAREA 5.571800 ;
    PORT
      LAYER Metal2 ;
        RECT 0.750 3.790 1.170 17.640 ;
    END
  END B1
  PIN B2
    USE SIGNAL ;
    ANTENNAGATEAREA 5.571800 ;
    PORT
      LAYER Metal2 ;
        RECT 18.510 3.790 18.930 17.640 ;
    END
  END B2
  OBS
      LAYER GatPoly ;
        RECT 0.360 0.190 19.320 10.910 ;
      LAYER Metal1 ;
        RECT 1.480 1.440 17.940 12.110 ;
      LAYER Metal2 ;
        RECT 1.380 6.720 8.970 8.100 ;
        RECT 10.230 6.720 18.300 8.100 ;
        RECT 1.380 3.790 18.300 6.720 ;
  END
END idx_pair_sp
MACRO idx_latch_sp
  CLASS CORE ;
  FOREIGN idx_latch_sp ;
  ORIGIN 0.000 0.000 ;
  SIZE 74.880 BY 18.480 ;
  SYMMETRY X ;
  SITE IdivexSite ;
  PIN VCC
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 17.220 74.880 19.740 ;
    END
  END VCC
  PIN VEE
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -1.260 74.880 1.260 ;
    END
  END VEE
  PIN BIAS
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.940 74.880 3.780 ;
    END
  END BIAS
  PIN D
    USE SIGNAL ;
    ANTENNAGATEAREA 5.571800 ;
    PORT
      LAYER Metal2 ;
        RECT 9.390 3.790 9.810 17.640 ;
    END
  END D
  PIN DN
    USE SIGNAL ;
    ANTENNAGATEAREA 5.571800 ;
    PORT
      LAYER Metal2 ;
        RECT 24.750 3.790 25.170 17.640 ;
    END
  END DN
  PIN CK
    USE SIGNAL ;
    ANTENNAGATEAREA 5.571800 ;
    PORT
      LAYER Metal2 ;
        RECT 48.270 3.790 48.690 17.640 ;
    END
  END CK
  PIN CKN
    USE SIGNAL ;
    ANTENNAGATEAREA 5.571800 ;
    PORT
      LAYER Metal2 ;
        RECT 63.630 3.790 64.050 17.640 ;
    END
  END CKN
  PIN Q
    USE SIGNAL ;
    ANTENNAGATEAREA 5.571800 ;
    ANTENNADIFFAREA 1.110000 ;
    PORT
      LAYER Metal2 ;
        RECT 0.540 11.000 1.380 17.640 ;
    END
  END Q
  PIN QN
    USE SIGNAL ;
    ANTENNAGATEAREA 5.571800 ;
    ANTENNADIFFAREA 1.110000 ;
    PORT
      LAYER Metal2 ;
        RECT 7.260 11.000 8.100 17.640 ;
    END
  END QN
  OBS
      LAYER GatPoly ;
        RECT 0.360 0.190 74.520 16.920 ;
      LAYER Metal1 ;
        RECT 0.540 1.440 73.580 17.040 ;
      LAYER Metal2 ;
        RECT 10.020 3.580 24.540 17.640 ;
        RECT 25.380 3.580 48.060 17.640 ;
        RECT 48.900 3.580 63.420 17.640 ;
        RECT 64.260 3.580 73.530 17.640 ;
        RECT 9.810 3.050 73.530 3.580 ;
      LAYER Metal3 ;
        RECT 0.590 11.760 69.010 17.640 ;
  END
END idx_latch_sp
MACRO idx_div2_sp
  CLASS BLOCK ;
  FOREIGN idx_div2_sp ;
  ORIGIN 0.000 0.000 ;
  SIZE 190.080 BY 18.480 ;
  SYMMETRY X ;
  SITE IdivexSite ;
  PIN VCC
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 17.220 190.080 19.740 ;
    END
  END VCC
  PIN VEE
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -1.260 190.080 1.260 ;
    END
  END VEE
  PIN BIAS
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.940 190.080 3.780 ;
    END
  END BIAS
  PIN CK
    USE SIGNAL ;
    ANTENNAGATEAREA 11.143600 ;
    PORT
      LAYER Metal2 ;
        RECT 42.030 3.790 42.450 17.640 ;
    END
  END CK
  PIN CKN
    USE SIGNAL ;
    ANTENNAGATEAREA 11.143600 ;
    PORT
      LAYER Metal2 ;
        RECT 26.670 3.790 27.090 17.640 ;
    END
  END CKN
  PIN OUTP
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 99.900 7.030 100.740 17.640 ;
    END
  END OUTP
  PIN OUTN
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 102.300 7.030 103.140 17.640 ;
    END
  END OUTN
  OBS
      LAYER GatPoly ;
        RECT 0.360 0.190 189.720 16.920 ;
      LAYER Metal1 ;
        RECT 3.360 1.440 185.900 17.040 ;
      LAYER Metal2 ;
        RECT 3.400 3.580 26.460 17.640 ;
        RECT 27.300 3.580 41.820 17.640 ;
        RECT 42.660 6.820 99.690 17.640 ;
        RECT 100.950 6.820 102.090 17.640 ;
        RECT 103.350 6.820 185.850 17.640 ;
        RECT 42.660 3.580 185.850 6.820 ;
        RECT 3.400 1.560 185.850 3.580 ;
      LAYER Metal3 ;
        RECT 21.710 11.760 181.330 17.640 ;
      LAYER Metal4 ;
        RECT 26.630 11.300 176.410 17.470 ;
      LAYER Metal5 ;
        RECT 26.630 11.300 176.410 17.050 ;
  END
END idx_div2_sp
MACRO idx_latch_cs
  CLASS CORE ;
  FOREIGN idx_latch_cs ;
  ORIGIN 0.000 0.000 ;
  SIZE 144.960 BY 18.480 ;
  SYMMETRY X ;
  SITE IdivexSite ;
  PIN VCC
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 17.220 144.960 19.740 ;
    END
  END VCC
  PIN VEE
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -1.260 144.960 1.260 ;
    END
  END VEE
  PIN BIAS
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.940 144.960 3.780 ;
    END
  END BIAS
  PIN D
    USE SIGNAL ;
    ANTENNAGATEAREA 11.143600 ;
    PORT
      LAYER Metal2 ;
        RECT 9.390 3.790 9.810 17.640 ;
    END
  END D
  PIN DN
    USE SIGNAL ;
    ANTENNAGATEAREA 11.143600 ;
    PORT
      LAYER Metal2 ;
        RECT 24.750 3.790 25.170 17.640 ;
    END
  END DN
  PIN CK
    USE SIGNAL ;
    ANTENNAGATEAREA 11.143600 ;
    PORT
      LAYER Metal2 ;
        RECT 45.870 3.790 46.290 17.640 ;
    END
  END CK
  PIN CKN
    USE SIGNAL ;
    ANTENNAGATEAREA 11.143600 ;
    PORT
      LAYER Metal2 ;
        RECT 61.230 3.790 61.650 17.640 ;
    END
  END CKN
  PIN Q
    USE SIGNAL ;
    ANTENNAGATEAREA 11.143600 ;
    ANTENNADIFFAREA 2.220000 ;
    PORT
      LAYER Metal2 ;
        RECT 0.540 11.000 1.380 17.640 ;
    END
  END Q
  PIN QN
    USE SIGNAL ;
    ANTENNAGATEAREA 11.143600 ;
    ANTENNADIFFAREA 2.220000 ;
    PORT
      LAYER Metal2 ;
        RECT 7.260 11.000 8.100 17.640 ;
    END
  END QN
  OBS
      LAYER GatPoly ;
        RECT 0.360 0.190 144.600 16.920 ;
      LAYER Metal1 ;
        RECT 0.540 1.440 144.420 17.040 ;
      LAYER Metal2 ;
        RECT 10.020 3.580 24.540 17.640 ;
        RECT 25.380 3.580 45.660 17.640 ;
        RECT 46.500 3.580 61.020 17.640 ;
        RECT 61.860 3.580 144.420 17.640 ;
        RECT 9.410 0.330 144.420 3.580 ;
      LAYER Metal3 ;
        RECT 0.590 11.760 144.370 17.640 ;
  END
END idx_latch_cs
MACRO idx_div2_cs
  CLASS BLOCK ;
  FOREIGN idx_div2_cs ;
  ORIGIN 0.000 0.000 ;
  SIZE 330.240 BY 18.480 ;
  SYMMETRY X ;
  SITE IdivexSite ;
  PIN VCC
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 17.220 330.240 19.740 ;
    END
  END VCC
  PIN VEE
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -1.260 330.240 1.260 ;
    END
  END VEE
  PIN BIAS
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.940 330.240 3.780 ;
    END
  END BIAS
  PIN CK
    USE SIGNAL ;
    ANTENNAGATEAREA 22.287199 ;
    PORT
      LAYER Metal2 ;
        RECT 114.510 3.790 114.930 17.640 ;
    END
  END CK
  PIN CKN
    USE SIGNAL ;
    ANTENNAGATEAREA 22.287199 ;
    PORT
      LAYER Metal2 ;
        RECT 99.150 3.790 99.570 17.640 ;
    END
  END CKN
  PIN OUTP
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 169.980 7.030 170.820 17.640 ;
    END
  END OUTP
  PIN OUTN
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 172.380 7.030 173.220 17.640 ;
    END
  END OUTN
  OBS
      LAYER GatPoly ;
        RECT 0.360 0.190 329.880 16.920 ;
      LAYER Metal1 ;
        RECT 3.360 1.440 326.820 17.040 ;
      LAYER Metal2 ;
        RECT 3.400 3.580 98.940 17.640 ;
        RECT 99.780 3.580 114.300 17.640 ;
        RECT 115.140 6.820 169.770 17.640 ;
        RECT 171.030 6.820 172.170 17.640 ;
        RECT 173.430 6.820 326.820 17.640 ;
        RECT 115.140 3.580 326.820 6.820 ;
        RECT 3.400 0.330 326.820 3.580 ;
      LAYER Metal3 ;
        RECT 16.430 11.760 326.770 17.640 ;
      LAYER Metal4 ;
        RECT 99.110 11.300 244.090 17.470 ;
      LAYER Metal5 ;
        RECT 99.110 11.300 244.090 17.050 ;
  END
END idx_div2_cs
MACRO idx_latch_rd
  CLASS CORE ;
  FOREIGN idx_latch_rd ;
  ORIGIN 0.000 0.000 ;
  SIZE 72.480 BY 18.480 ;
  SYMMETRY X ;
  SITE IdivexSite ;
  PIN VCC
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 17.220 72.480 19.740 ;
    END
  END VCC
  PIN VEE
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -1.260 72.480 1.260 ;
    END
  END VEE
  PIN BIAS
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.940 72.480 3.780 ;
    END
  END BIAS
  PIN D
    USE SIGNAL ;
    ANTENNAGATEAREA 5.571800 ;
    PORT
      LAYER Metal2 ;
        RECT 9.390 3.790 9.810 17.640 ;
    END
  END D
  PIN DN
    USE SIGNAL ;
    ANTENNAGATEAREA 5.571800 ;
    PORT
      LAYER Metal2 ;
        RECT 24.750 3.790 25.170 17.640 ;
    END
  END DN
  PIN CK
    USE SIGNAL ;
    ANTENNAGATEAREA 5.571800 ;
    PORT
      LAYER Metal2 ;
        RECT 45.870 3.790 46.290 17.640 ;
    END
  END CK
  PIN CKN
    USE SIGNAL ;
    ANTENNAGATEAREA 5.571800 ;
    PORT
      LAYER Metal2 ;
        RECT 61.230 3.790 61.650 17.640 ;
    END
  END CKN
  PIN Q
    USE SIGNAL ;
    ANTENNADIFFAREA 1.110000 ;
    PORT
      LAYER Metal2 ;
        RECT 0.540 11.000 1.380 17.640 ;
    END
  END Q
  PIN QN
    USE SIGNAL ;
    ANTENNADIFFAREA 1.110000 ;
    PORT
      LAYER Metal2 ;
        RECT 7.260 11.000 8.100 17.640 ;
    END
  END QN
  PIN XB1
    USE SIGNAL ;
    ANTENNAGATEAREA 5.571800 ;
    PORT
      LAYER Metal2 ;
        RECT 26.670 3.790 27.090 17.640 ;
    END
  END XB1
  PIN XB2
    USE SIGNAL ;
    ANTENNAGATEAREA 5.571800 ;
    PORT
      LAYER Metal2 ;
        RECT 42.030 3.790 42.450 17.640 ;
    END
  END XB2
  OBS
      LAYER GatPoly ;
        RECT 0.360 0.190 72.120 16.920 ;
      LAYER Metal1 ;
        RECT 0.540 1.440 71.180 17.040 ;
      LAYER Metal2 ;
        RECT 10.020 3.580 24.540 17.640 ;
        RECT 25.380 3.580 26.460 17.640 ;
        RECT 27.300 3.580 41.820 17.640 ;
        RECT 42.660 3.580 45.660 17.640 ;
        RECT 46.500 3.580 61.020 17.640 ;
        RECT 61.860 3.580 71.130 17.640 ;
        RECT 9.810 3.050 71.130 3.580 ;
      LAYER Metal3 ;
        RECT 0.590 11.760 66.610 17.640 ;
  END
END idx_latch_rd
MACRO idx_div2_rd
  CLASS BLOCK ;
  FOREIGN idx_div2_rd ;
  ORIGIN 0.000 0.000 ;
  SIZE 351.840 BY 18.480 ;
  SYMMETRY X ;
  SITE IdivexSite ;
  PIN VCC
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 17.220 351.840 19.740 ;
    END
  END VCC
  PIN VEE
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -1.260 351.840 1.260 ;
    END
  END VEE
  PIN BIAS
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.940 351.840 3.780 ;
    END
  END BIAS
  PIN CK
    USE SIGNAL ;
    ANTENNAGATEAREA 22.287199 ;
    PORT
      LAYER Metal2 ;
        RECT 42.030 3.790 42.450 17.640 ;
    END
  END CK
  PIN CKN
    USE SIGNAL ;
    ANTENNAGATEAREA 22.287199 ;
    PORT
      LAYER Metal2 ;
        RECT 26.670 3.790 27.090 17.640 ;
    END
  END CKN
  PIN OUTP
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 169.980 7.030 170.820 17.640 ;
    END
  END OUTP
  PIN OUTN
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 172.380 7.030 173.220 17.640 ;
    END
  END OUTN
  PIN OUT2P
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 191.580 7.030 192.420 17.640 ;
    END
  END OUT2P
  PIN OUT2N
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 193.980 7.030 194.820 17.640 ;
    END
  END OUT2N
  OBS
      LAYER GatPoly ;
        RECT 0.360 0.190 351.480 16.920 ;
      LAYER Metal1 ;
        RECT 3.360 1.440 347.660 17.040 ;
      LAYER Metal2 ;
        RECT 3.400 3.580 26.460 17.640 ;
        RECT 27.300 3.580 41.820 17.640 ;
        RECT 42.660 6.820 169.770 17.640 ;
        RECT 171.030 6.820 172.170 17.640 ;
        RECT 173.430 6.820 191.370 17.640 ;
        RECT 192.630 6.820 193.770 17.640 ;
        RECT 195.030 6.820 347.610 17.640 ;
        RECT 42.660 3.580 347.610 6.820 ;
        RECT 3.400 1.560 347.610 3.580 ;
      LAYER Metal3 ;
        RECT 21.710 11.760 343.090 17.640 ;
      LAYER Metal4 ;
        RECT 26.630 5.000 338.170 17.470 ;
      LAYER Metal5 ;
        RECT 26.630 5.000 338.170 17.050 ;
  END
END idx_div2_rd
END LIBRARY
