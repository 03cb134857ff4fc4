MACRO NAND_X1
  CLASS CORE ;
  SIZE 2.4 BY 5.04 ;
END NAND_X1
