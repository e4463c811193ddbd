# test case: a LEF cut off in the middle of a pin, with a stray word
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pa_garbled
  CLASS CORE ;
  SIZE 1.920 BY 5.040 ;
  SITE gs_slice ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.600 1.995 1.440 ;
      banana
