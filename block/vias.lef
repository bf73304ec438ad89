# Four-cut vias for the block's tail-current nets (block/block.tcl, NDR
# "tail"): 4 x 0.4 mA, as much as the 0.84 um wires (1.68 mA) carry.
# IdxVia3_2x2, IdxVia4_2x2: 2 x 2 cuts, 0.29 um apart (three adjacent cuts
# within 0.311 um), metal 0.84 um square.
# IdxVia2_4x1: four cuts in a 0.29 um column (no cut has three neighbours:
# 0.22 um spacing), 4 x 0.4 mA: the via onto the cells' Metal2 pin stubs,
# which fits the 0.42 um base-current stubs too (a 2 x 2 via would overhang
# them onto the cell's own Metal2).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
VIA IdxVia2_4x1
  LAYER Metal2 ;
    RECT -0.145 -0.760 0.145 0.760 ;
  LAYER Via2 ;
    RECT -0.095 -0.710 0.095 -0.520 ;
    RECT -0.095 -0.300 0.095 -0.110 ;
    RECT -0.095 0.110 0.095 0.300 ;
    RECT -0.095 0.520 0.095 0.710 ;
  LAYER Metal3 ;
    RECT -0.145 -0.760 0.145 0.760 ;
END IdxVia2_4x1
VIA IdxVia3_2x2
  LAYER Metal3 ;
    RECT -0.420 -0.420 0.420 0.420 ;
  LAYER Via3 ;
    RECT -0.335 -0.335 -0.145 -0.145 ;
    RECT 0.145 -0.335 0.335 -0.145 ;
    RECT -0.335 0.145 -0.145 0.335 ;
    RECT 0.145 0.145 0.335 0.335 ;
  LAYER Metal4 ;
    RECT -0.420 -0.420 0.420 0.420 ;
END IdxVia3_2x2
VIA IdxVia4_2x2
  LAYER Metal4 ;
    RECT -0.420 -0.420 0.420 0.420 ;
  LAYER Via4 ;
    RECT -0.335 -0.335 -0.145 -0.145 ;
    RECT 0.145 -0.335 0.335 -0.145 ;
    RECT -0.335 0.145 -0.145 0.335 ;
    RECT 0.145 0.145 0.335 0.335 ;
  LAYER Metal5 ;
    RECT -0.420 -0.420 0.420 0.420 ;
END IdxVia4_2x2
END LIBRARY
