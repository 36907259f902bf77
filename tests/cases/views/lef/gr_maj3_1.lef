# gr_maj3_1 cut down to its size, for the Liberty writer's area
VERSION 5.7 ;
MACRO gr_maj3_1
  CLASS CORE ;
  SIZE 5.520 BY 2.720 ;
END gr_maj3_1

END LIBRARY
