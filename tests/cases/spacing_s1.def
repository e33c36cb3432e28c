VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN s1 ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 60000 12600 ) ;
ROW row_0 FuvSite 0 0 N DO 125 BY 1 STEP 480 0 ;
ROW row_1 FuvSite 0 6300 FS DO 125 BY 1 STEP 480 0 ;
COMPONENTS 3 ;
- cell_a spacing_cell + PLACED ( 0 0 ) N ;
- cell_b spacing_cell + PLACED ( 0 6300 ) FS ;
- cell_c spacing_cell + PLACED ( 50000 0 ) N ;
END COMPONENTS
END DESIGN
