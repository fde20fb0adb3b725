VERSION 5.7 ;
MACRO other_cell
  CLASS CORE ;
END other_cell
END LIBRARY
