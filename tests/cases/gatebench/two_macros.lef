VERSION 5.7 ;
MACRO first_cell
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
END first_cell
MACRO second_cell
  CLASS CORE ;
  SIZE 2.760 BY 5.440 ;
END second_cell
MACRO garbled_cell
  CLASS CORE ;
  SIZE 2.760 BY ;
END garbled_cell
END LIBRARY
