VERSION 5.7 ;
MACRO cell_b
  CLASS CORE ;
  SIZE 0.960 BY 3.330 ;
END cell_b
END LIBRARY
