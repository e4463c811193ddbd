# test case: pin A of pa_open lies under an obstruction on Metal2 over
# the whole cell and is boxed in on Metal1 by obstructions at the Metal1
# spacing, so no router can reach it
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pa_open
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.920 BY 5.040 ;
  SYMMETRY X Y ;
  SITE gs_slice ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.600 1.995 1.440 2.205 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.890 1.920 5.190 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 1.920 0.150 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.260 2.385 1.780 2.545 ;
        RECT 0.260 1.655 1.780 1.815 ;
        RECT 0.260 1.815 0.420 2.385 ;
        RECT 1.620 1.815 1.780 2.385 ;
      LAYER Metal2 ;
        RECT 0.000 0.300 1.920 1.500 ;
        RECT 0.000 3.050 1.920 4.740 ;
        RECT 0.000 1.500 0.600 3.050 ;
        RECT 1.320 1.500 1.920 3.050 ;
  END
END pa_open


MACRO pa_open2
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.920 BY 5.040 ;
  SYMMETRY X Y ;
  SITE gs_slice ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.600 1.995 1.440 2.205 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.890 1.920 5.190 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 1.920 0.150 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.260 2.385 1.780 2.545 ;
        RECT 0.260 1.655 1.780 1.815 ;
        RECT 0.260 1.815 0.420 2.385 ;
        RECT 1.620 1.815 1.780 2.385 ;
      LAYER Metal2 ;
        RECT 0.000 0.300 1.920 1.500 ;
        RECT 0.000 3.050 1.920 4.740 ;
        RECT 0.000 1.500 0.600 3.050 ;
        RECT 1.320 1.500 1.920 3.050 ;
  END
END pa_open2

END LIBRARY
