# Row pitch

From tcl/pitch.tcl; the measured figure from the last `make`.

| item | value | why |
|---|---|---|
| supply | VCC - VEE = 3.0 V, +-10 %; substrate on VEE | two-level CML stack: at 3.3 V each npn13G2 sees about 1 V VCE, under BVCEO 1.4 V min |
| row height | 18.48 um = 44 x 0.42 um | one npn13G2 guard ring (6.21 um) with its 1.21 um keep-out, a resistor band, the bias track and two rails |
| cell width | multiple of 0.48 um (site IdivexSite) | Metal2 vertical routing pitch |
| VCC / VEE rails | metal1 (Metal1), 2.52 um wide, centred on the row edges, shared with the flipped row | see rail current below |
| straps | vertical, every 15.36 um | sets the rail current |
| rail current | 2 rows x 0.16 mA/um x 15.36/2 um = 2.46 mA at a strap, limit 2.52 um x 1.0 mA/um = 2.52 mA | design limit 0.16 mA per um of row; worst measured cell 0.153 mA/um (idx_tail, typ, RC-extracted) |
| bias track | metal3 (Metal3, thicker than Metal1), 0.84 um wide, centred at y = 3.36 um in every row cell | own track, never a rail |
| taps | idx_tap (2.88 um) at each row end and at most 80.64 um apart (checked in the block); every cell with devices ties the substrate to VEE under its own VEE rail, 0.19 um inside the row edge so rows abut on VEE too | the substrate at VEE next to every device comes from the cell's own tie (the kit's LU.b holds in every cell); the taps tie fill; the widest cell the block places between taps, idx_latch (53.76 um), fits |
