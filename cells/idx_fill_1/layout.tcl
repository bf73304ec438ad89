# Fill cell, 1 track(s) wide: carries the rails and the bias track across a gap.
idx::lay::begin idx_fill_1 [expr {1 * [idx::p track_v]}]
