VERSION 5.7 ;
MACRO agdomi__probe_1
  CLASS CORE ;
  SITE unithd ;
  SIZE 1.380 BY 2.720 ;
END agdomi__probe_1
END LIBRARY
