# ==============================================================================
# padframe_nomacro.lef  Pad frame LEF without the signal pad
# ==============================================================================

VERSION 5.7 ;

SITE sg13g2_ioSite
    CLASS PAD ;
    SYMMETRY R90 ;
    SIZE 1.00 BY 180.00 ;
END sg13g2_ioSite

SITE sg13g2_cornerSite
    CLASS PAD ;
    SYMMETRY R90 ;
    SIZE 180.00 BY 180.00 ;
END sg13g2_cornerSite

MACRO sg13g2_Filler2000
    CLASS PAD SPACER ;
    ORIGIN 0.000 0.000 ;
    SIZE 10.000 BY 180.000 ;
    SITE sg13g2_ioSite ;
  PIN iovss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 7.000 10.000 32.500 ;
    END
  END iovss
END sg13g2_Filler2000
