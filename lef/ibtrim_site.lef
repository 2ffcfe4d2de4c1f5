# Written by layout/drawcell.tcl from tech/template.tcl; do not edit.
VERSION 5.7 ;
SITE ibtunit
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 3.330 ;
END ibtunit
END LIBRARY
