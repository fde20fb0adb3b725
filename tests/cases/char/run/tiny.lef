# sizes of the whole-run cases; the characteriser reads only SIZE
MACRO tiny_inv
  SIZE 0.960 BY 3.330 ;
END tiny_inv
MACRO stuck_inv
  SIZE 0.960 BY 3.330 ;
END stuck_inv
END LIBRARY
