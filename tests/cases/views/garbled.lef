VERSION 5.7 ;
  BUSBITCHARS "[]" ;
MACRO bgr300
  CLASS BLOCK ;
  SIZE 539.640 BY 584.170 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 536.640 581.170 539.640 584.170 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 458.090 3.000 584.170 ;
    END
  END vss
  PIN vref
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 431.020 581.355 431.620 584.170 ;
    END
  END vref
  PIN trim[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 514.170 569.060 514.770 584.170 ;
    END
  END trim[5]
  PIN trim[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 511.970 569.060 512.570 584.170 ;
    END
  END trim[4]
  PIN trim[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 509.770 569.060 510.370 584.170 ;
    END
  END trim[3]
  PIN trim[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 507.570 569.060 508.170 584.170 ;
    END
