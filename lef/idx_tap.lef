MACRO idx_tap
  CLASS CORE WELLTAP ;
  FOREIGN idx_tap ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY 15.120 ;
  SYMMETRY X ;
  SITE IdivexSite ;
  PIN VCC
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 13.860 2.880 16.380 ;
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
        RECT 0.360 0.060 2.520 0.780 ;
  END
END idx_tap
END LIBRARY

