# ==============================================================================
# abstract_access.lef  Pad abstract with the kit pads' pin access
# ==============================================================================

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO case_pad
  CLASS PAD OUTPUT ;
  ORIGIN 0.000 0.000 ;
  FOREIGN case_pad 0.000 0.000 ;
  SIZE 80.000 BY 180.000 ;
  SYMMETRY X Y R90 ;
  SITE sg13g2_ioSite ;
  PIN c2p
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 38.000 167.000 41.710 180.000 ;
      LAYER Metal3 ;
        RECT 38.000 179.710 41.710 180.000 ;
    END
  END c2p
  PIN iovss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 7.000 80.000 32.500 ;
    END
  END iovss
  PIN pad
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.000 0.000 75.000 3.000 ;
    END
  END pad
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 80.000 180.000 ;
    LAYER Via1 ;
      RECT 0.000 0.000 80.000 180.000 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 80.000 180.000 ;
    LAYER Via2 ;
      RECT 0.000 0.000 80.000 180.000 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 80.000 7.000 ;
      RECT 0.000 32.500 80.000 178.000 ;
    LAYER Metal4 ;
      RECT 40.000 0.000 80.000 178.000 ;
      RECT 0.000 0.000 40.000 178.000 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 80.000 178.000 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 80.000 178.000 ;
    LAYER TopMetal2 ;
      RECT 0.000 0.000 80.000 132.500 ;
  END
END case_pad

END LIBRARY
