VERSION 5.7 ;
MACRO case_sized
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
END case_sized
MACRO case_unsized
  CLASS CORE ;
END case_unsized
MACRO case_garbled
  CLASS CORE ;
  SIZE 0.460 2.720 ;
END case_garbled
END LIBRARY
