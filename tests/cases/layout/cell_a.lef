VERSION 5.7 ;
MACRO cell_a
  CLASS CORE ;
  SIZE 0.480 BY 3.330 ;
END cell_a
END LIBRARY
