VERSION 5.7 ;
MACRO ahv_try_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.920 BY 4.070 ;
  SITE ahv_site ;
END ahv_try_1
