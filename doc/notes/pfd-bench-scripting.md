# ngspice control scripts in the block benches

`compose name values -200 -150 ...` folds the negative numbers into one sum and returns a short vector. The sweeps are written as positive offsets and shifted afterwards.

In `let`, the characters `>` and `<` are taken as redirection, so `let bit = ok > half` writes a file named half and never compares. The benches use `gt` and `lt`.

A vector first made with `let` after a `tran` belongs to that run's plot and disappears at the next `tran`. Loop counters and result vectors are therefore made before the first analysis.

An ideal voltage source on vctrl in parallel with the pump outputs stopped the slow-corner pfd run with a time step too small. The benches hold vctrl through an rppd and a cap_cmim instead.

The figures here are schematic, from runs of benches/blocks/pfd_tb.sp with `python3 -m fabclk.run`, at typical unless a corner is named.
