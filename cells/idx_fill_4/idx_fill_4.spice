* Fill cell, 4 track(s): rails and bias track only.
.subckt idx_fill_4 VCC VEE BIAS
.ends idx_fill_4
