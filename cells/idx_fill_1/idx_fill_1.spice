* Fill cell, 1 track(s): rails and bias track only.
.subckt idx_fill_1 VCC VEE BIAS
.ends idx_fill_1
