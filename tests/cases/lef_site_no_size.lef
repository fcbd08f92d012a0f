# =============================================================================
# lef_site_no_size.lef: a site without its SIZE statement
# =============================================================================

VERSION 5.7 ;

SITE  CoreSite
    CLASS       CORE ;
    SYMMETRY    Y ;
END  CoreSite

END LIBRARY
