VERSION 5.7 ;
MACRO agdomi__probe_1
  CLASS CORE ;
  SIZE 1.380 BY 2.000 ;
END agdomi__probe_1
END LIBRARY
