MACRO LATCH_X1
  SIZE 2.4 BY 3.78 ;
END LATCH_X1
