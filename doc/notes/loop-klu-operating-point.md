# Whole deck: operating point with KLU

## First cut: the loop bench's default-solver operating point

With `.options klu` alone, the whole deck's operating point fails at typical. Gmin stepping and source stepping both stall, and ngspice names the bandgap transistor xpll.xbias.xqa. The default solver finds the same operating point in about 35 s, so the loop bench at first solved it once with the default solver (an `op` of the same deck) and hands every node of that solution to the KLU decks as .nodeset lines. KLU then converges from that guess in a fraction of a second, and the transient starts from the same solution.

KLU refuses a nodeset on a node that only rppd segments touch, which are the inner nodes of the filter's window ladder (xpll.xlpf.t1 to t23). It stops the run with "KLU mode cannot create a new element". Those nodes are left out of the hints. The device-internal nodes that `print all` lists (names starting with n.) are left out as well.

The same 30 ns free run at typical (vpreset 0.6564 V, 9,682 time steps) gave these figures with each solver.

| Solver | Frequency error (ppm) | Transient analysis time (s) | ms a step |
|---|---|---|---|
| default | -8.946 | 194.8 | 20.1 |
| KLU, with the hints | -8.952 | 107.2 | 11.1 |

The whole settling run at typical (the filter with C1 48 pF, 106,802 time steps) read phase_error_ps 27.1445 ps on KLU and 27.1428 ps on the default solver, error_mean_ps -25.0484 and -25.0472 ps, drift_ps +1.5450 and +1.5444 ps, and 0.66227 V of vtune over the last reference cycle on both. Its transient analysis took 1,309 s (12.3 ms a step) on KLU and 2,830 s (26.5 ms a step) on the default solver.

The figures come from the free-running run and the settling run of fabclk/loop.py at typical (`--solver default` for the default solver) on the ngspice 45 in /usr/local/bin, one thread, with other designers' runs on the machine. They are schematic.

That default-solver operating point later failed as well at typical under signoff ("Transient op failed, timestep too small", xpll.xbias.xqa), and the loop bench now uses the plain operating point of the next section.

## Both supply domains: the plain operating point with KLU

With the two supply domains and a lead on every ground, the whole deck's transient operating point failed with `.options klu` at typical ("Transient op failed, timestep too small", trouble with xpll.xbias.xqa), although a plain `op` of the same deck converged with KLU after gmin stepping. The deck still carried the loop bench's .ic on vctrl, vtune and the filter's zero node beside the tank kick, and the forced filter nodes fought the bandgap's own solution.

The .ic on the filter was not needed, since the hold switch already sets vctrl, vtune and the zero node to vpreset at the operating point. The deck now sets an .ic on the tank alone, and its transient operating point converges with KLU.

A larger kick (tankp 0.85 V, tankn 0.05 V) was tried to start the tank near its final swing. The coil is a short at DC, so that .ic drove about 0.22 A through it at the operating point, and the operating point then failed with either solver in some runs (the lockstep bench's slow free run and its typical run under signoff). The kick is back at 0.55 V and 0.45 V, and a deck whose operating point still fails with KLU is run once more with the default solver.

Even so, the transient operating point failed with KLU in most runs under signoff at typical, where the default solver needed source stepping and then runs 1.6 times slower. The lockstep bench now solves the whole deck's plain operating point once (it converges with KLU when given the bias's own solution) and hands the pll level's own nodes to every transient run as .nodeset hints, beside the bias hints. Nodes inside the blocks are left out, since KLU refuses a .nodeset on some of them ("KLU mode cannot create a new element").

A kit buffer between fb and the tap flop, tried to keep the flop's state off fb, made the plain operating point fail with either solver (every node NaN after the npn13G2 devices of the bias), and was taken out again.

The figures here come from the whole deck of fabclk/deck.py at typical, run once with the filter .ic and once without, and from the lockstep bench's runs at typical and slow. Every run named here simulates the schematic.

## Loop bench at typical with the 600 uA pump and band 8

In the clean-clone CI run the plain operating point of the whole deck failed at typical as well (vpreset 0.65 V, band 8, "timestep too small" at xpll.xbias.xqa), and the loop bench stopped there, while the lockstep bench went on with the bias hints alone. The loop bench now does the same. With the bias hints alone its transients fall back to the default solver: `signoff sim signoff/pll.toml loop --corner typical` on that code took 4,207 s for the settling run (39 ms a step) and read phase_error_ps 39.5. The lockstep bench at typical met the same fallback and ran past its 180-minute time-out in that CI run. Every run named here simulates the schematic. The cause of the failing plain operating point at these vpreset values is not found.
