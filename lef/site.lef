VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE ElstakSite
    CLASS CORE ;
    SYMMETRY Y ;
    SIZE 0.42 BY 5.04 ;
END ElstakSite
END LIBRARY

