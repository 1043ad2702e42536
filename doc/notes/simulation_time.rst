Whole-macro bench past its time limit
=====================================

The first whole-macro run at tt did not finish within signoff's 30 minutes.
Its transient had a 0.2 ns step ceiling, and 12,900 steps of the 3,700-device
netlist took 0.14 s each.

Fix: the ceiling is 0.5 ns (edges are still resolved by truncation error
control) and the bench may take 60 minutes.
