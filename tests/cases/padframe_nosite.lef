# ==============================================================================
# padframe_nosite.lef  Pad frame LEF without the I/O site
# ==============================================================================

VERSION 5.7 ;

SITE sg13g2_cornerSite
    CLASS PAD ;
    SYMMETRY R90 ;
    SIZE 180.00 BY 180.00 ;
END sg13g2_cornerSite

MACRO sg13g2_IOPadOut16mA
    CLASS PAD OUTPUT ;
    ORIGIN 0.000 0.000 ;
    SIZE 80.000 BY 180.000 ;
    SITE sg13g2_ioSite ;
  PIN iovss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 7.000 80.000 32.500 ;
    END
  END iovss
END sg13g2_IOPadOut16mA
