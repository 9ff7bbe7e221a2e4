* n-well of each PTAT pair on the substrate, from the drawn wells (layout/wells.py)
* cell 1: 917.20 um2, 192.56 um
Cwell1 xc1_xcell_tail VSS 1.6069e-13
* cell 2: 917.20 um2, 192.56 um
Cwell2 xc2_xcell_tail VSS 1.6069e-13
* cell 3: 6498.57 um2, 352.24 um
Cwell3 xc3_xcell_tail VSS 6.2737e-13
