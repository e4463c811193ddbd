VERSION 5.7 ;
MACRO gs_case
  CLASS CORE ;
  SIZE 1.440 BY 5.040 ;
  SITE gs_slice ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.995 0.625 2.205 ;
    END
  END A
END gs_case
END LIBRARY
