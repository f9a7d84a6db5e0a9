# Loop bench: operating point under KLU

With `.options klu` alone, the whole deck's operating point fails at typical. Gmin stepping and source stepping both stall, and ngspice names the bandgap transistor xpll.xbias.xqa. The default solver finds the same operating point in about 35 s, so the bench now solves it once with the default solver (an `op` of the same deck) and hands every node of that solution to the KLU decks as .nodeset lines. KLU then converges from that guess in a fraction of a second, and the transient starts from the same solution.

KLU refuses a nodeset on a node that only rppd segments touch, which are the inner nodes of the filter's window ladder (xpll.xlpf.t1 to t23). It stops the run with "KLU mode cannot create a new element". Those nodes are left out of the hints. The device-internal nodes that `print all` lists (names starting with n.) are left out as well.

The same 30 ns free run at typical (vpreset 0.6564 V, 9,682 time steps) gave these figures with each solver.

| Solver | Frequency error (ppm) | Transient analysis time (s) | ms a step |
|---|---|---|---|
| default | -8.946 | 194.8 | 20.1 |
| KLU, with the hints | -8.952 | 107.2 | 11.1 |

The whole settling run at typical (the filter with C1 48 pF, 106,802 time steps) read phase_error_ps 27.1445 ps on KLU and 27.1428 ps on the default solver, error_mean_ps -25.0484 and -25.0472 ps, drift_ps +1.5450 and +1.5444 ps, and 0.66227 V of vtune over the last reference cycle on both. Its transient analysis took 1,309 s (12.3 ms a step) on KLU and 2,830 s (26.5 ms a step) on the default solver.

The figures come from the free-running run and the settling run of fabclk/loop.py at typical (`--solver default` for the default solver) on the ngspice 45 in /usr/local/bin, one thread, with other designers' runs on the machine. They are schematic.
