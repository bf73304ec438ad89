# Fill cell, 4 track(s) wide: carries the rails and the bias track across a gap.
idx::lay::begin idx_fill_4 [expr {4 * [idx::p track_v]}]
