MACRO NAND_X1
  CLASS CORE ;
END NAND_X1
