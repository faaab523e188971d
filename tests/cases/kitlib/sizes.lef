# kitlib test LEF with garbled SIZE statements
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cell_good
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.500 BY 4.000 ;
  SITE unithd ;
END cell_good
MACRO cell_thin
  CLASS CORE ;
  SIZE 0.010 BY 2.720 ; # narrowest width accepted here
END cell_thin
MACRO cell_flat
  CLASS CORE ;
  SIZE 0.000 BY 2.720 ;
END cell_flat
MACRO cell_no_height
  CLASS CORE ;
  SIZE 3.680 BY ;
END cell_no_height
MACRO cell_comma
  CLASS CORE ;
  SIZE 3,680 BY 2.720 ;
END cell_comma
MACRO cell_no_size
  CLASS CORE ;
END cell_no_size
MACRO cell_two_sizes
  CLASS CORE ;
  SIZE 1.000 BY 2.000 ;
  SIZE 1.000 BY 3.000 ;
END cell_two_sizes
MACRO cell_open
  CLASS CORE ;
  SIZE 1.000 BY 2.000 ;
END LIBRARY
