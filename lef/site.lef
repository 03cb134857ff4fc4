VERSION 5.8 ;
SITE TgSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.04 ;
END TgSite
END LIBRARY
