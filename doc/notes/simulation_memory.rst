Whole-macro run killed for memory
=================================

In the first full sign-off run one whole-macro simulation (fs_cold at 125 C)
was stopped by the kernel for lack of memory, so function_corners had no value
there. Each ngspice run of var_bank holds about 3 GB, because every kit
transistor instance carries its own copy of the binned models, and a run of
column_slice about 0.75 GB. Eight sign-off jobs at once, four of them trim
benches with four slice runs each and a macro run, needed more than the 24 GB
of the machine.

Fix: sign-off runs six jobs at once, and the trim bench runs its whole-macro
timing after the neighbour checks instead of beside them, so no job holds more
than about 3 GB.

Later (design note "CI past its budget with the extracted column"): the trim
search runs on one eight-column slice of about 2.1 GB beside the three-column
neighbours slice of about 1.2 GB, so a trim bench holds about 3.3 GB at its
peak and sign-off runs six jobs at once.
