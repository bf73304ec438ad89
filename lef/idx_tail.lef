MACRO idx_tail
  CLASS CORE ;
  FOREIGN idx_tail ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.080 BY 15.120 ;
  SYMMETRY X ;
  SITE IdivexSite ;
  PIN VCC
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 13.860 10.080 16.380 ;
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
      LAYER Metal1 ;
        RECT 3.330 8.380 3.930 12.330 ;
    END
  END T
  OBS
      LAYER GatPoly ;
        RECT 0.360 0.060 9.720 10.910 ;
      LAYER Metal1 ;
        RECT 0.520 8.200 3.150 10.360 ;
        RECT 4.110 8.200 8.780 10.360 ;
        RECT 0.520 1.440 8.780 8.200 ;
      LAYER Metal2 ;
        RECT 2.705 3.050 8.590 8.100 ;
  END
END idx_tail
END LIBRARY

