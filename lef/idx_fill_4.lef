MACRO idx_fill_4
  CLASS CORE SPACER ;
  FOREIGN idx_fill_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 15.120 ;
  SYMMETRY X ;
  SITE IdivexSite ;
  PIN VCC
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 13.860 1.920 16.380 ;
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
END LIBRARY

