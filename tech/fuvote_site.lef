# ============================================================================
# fuvote_site.lef    FuvSite, the 15-track ringed row site
# ============================================================================

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE FuvSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 6.30 ;
END FuvSite

END LIBRARY
