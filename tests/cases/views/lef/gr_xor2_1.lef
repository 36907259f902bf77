# gr_xor2_1 cut down to its size, for the Liberty writer's area
VERSION 5.7 ;
MACRO gr_xor2_1
  CLASS CORE ;
  SIZE 5.060 BY 2.720 ;
END gr_xor2_1

END LIBRARY
