VERSION 5.7 ;
MACRO ahv_end_1
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  SIZE 0.960 BY 4.070 ;
  SITE ahv_site ;
END ahv_end_1
