# Not yet met

The figures the library states as targets (tcl/pitch.tcl) that its
measurements miss, one row each. `make` writes the rows from the results;
`make test` fails when they differ from what a build measures, and CI
prints this file on every run. No release is cut while a row stands.

<!-- nym:begin -->
| figure | target | measured | corner and netlist | owner |
|---|---|---|---|---|
| idx_div2 divides a sine clock of the nominal amplitude (400 mV differential peak) down to the input frequency | <= 1.0 GHz | 2.9 GHz (lowest that divides) | typ, RC-extracted (`make sens`) | issue 16: a slow sine crossing leaves both latches transparent long enough for the loop to race; a clock input stage with gain or hysteresis is not built yet |
| idx_div2 divides a sine clock of the nominal amplitude (400 mV differential peak) down to the input frequency | <= 1.0 GHz | 2.7 GHz (lowest that divides) | slow, RC-extracted (`make sens`) | issue 16: a slow sine crossing leaves both latches transparent long enough for the loop to race; a clock input stage with gain or hysteresis is not built yet |
<!-- nym:end -->
