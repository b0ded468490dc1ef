# Placed-block check case: every row cell, FILL included, at the exact pitch
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 42000 15120 ) ;
ROW ROW_0 ElstakSite 0 0 N DO 92 BY 1 STEP 420 0 ;
ROW ROW_1 ElstakSite 0 5040 FS DO 92 BY 1 STEP 420 0 ;
ROW ROW_2 ElstakSite 0 10080 N DO 92 BY 1 STEP 420 0 ;
COMPONENTS 15 ;
- TAP_0 TAP + PLACED ( 0 0 ) N ;
- TAP_1 TAP + PLACED ( 18480 0 ) N ;
- TAP_2 TAP + PLACED ( 36960 0 ) N ;
- TAP_3 TAP + PLACED ( 0 5040 ) FS ;
- TAP_4 TAP + PLACED ( 36960 5040 ) FS ;
- TAP_5 TAP + PLACED ( 0 10080 ) N ;
- TAP_6 TAP + PLACED ( 18480 10080 ) N ;
- TAP_7 TAP + PLACED ( 36960 10080 ) N ;
- INV_S1_8 INV_S1 + PLACED ( 1680 0 ) N ;
- NAND2_S1_9 NAND2_S1 + PLACED ( 4200 0 ) N ;
- TIEHI_10 TIEHI + PLACED ( 8400 0 ) N ;
- DFFR_S1_11 DFFR_S1 + PLACED ( 1680 5040 ) FS ;
- DFFR_N1_12 DFFR_N1 + PLACED ( 1680 10080 ) N ;
- FILL_13 FILL + PLACED ( 36120 5040 ) FS ;
- FILL_14 FILL + PLACED ( 36540 5040 ) FS ;
END COMPONENTS
END DESIGN
