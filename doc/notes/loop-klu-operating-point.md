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

## Cause: nodes that only leakage holds at DC

The failing plain operating point at typical does not come from the bandgap. In a copy of the whole deck with the bias replaced by ideal current sources of its output values, the operating point failed in the same way, and the bias alone converges with KLU by gmin stepping. ngspice names xpll.xbias.xqa because its last resort, the transient operating point with 100 ns steps and the supplies switched on at once, stops in the bias's start-up. The bias alone behind the package leads fails that same transient operating point with KLU and passes it with a 1 us supply ramp or with 1 ns steps. The bias is unchanged.

With the clocks stopped, the TSPC dividers, the flip-flops and the comparator latches sit at DC on nodes that only sub-threshold leakage holds (at typical and vpreset 0.65 V, q of the first div16 stage at 0.236 V and its q_mid at 0.210 V). Their values come out of a balance of off-state currents, which gmin stepping loses once gmin falls below the off-state conductance of the devices. With 10 nS from every internal node of tspc_div2 to ground, dynamic gmin stepping completed. With 0.1 nS it did not, and a global gshunt needed 3 nS, which moves the bandgap by about 1 mV. Every solve that converged therefore did so by source stepping after both kinds of gmin stepping had failed, and source stepping succeeds or fails from one vpreset to the next.

The hints did not help, because operating_point_hints handed over the pll level's own nodes only (104 of them). From those, both the plain and the transient operating point still needed source stepping. At typical and vpreset 0.55 V, where the plain operating point converged, the transient operating point from its hints failed with KLU, which is why the benches fell back to the default solver. From every node of the solution, KLU converges without any stepping. The plain operating points at 0.45, 0.65 and 0.80 V converged from the 0.55 V solution in about 2 s each, and the transient operating point with the tank's .ic in about 1 s.

Those faster paths reach the same solution. The plain operating point at 0.65 V, reached from the 0.55 V solution, agrees with the default solver's (after source stepping) within 10 uV at every node. At slow and 0.74 V, the transient operating point from every node agrees with the one from the pll level's nodes within 40 uV.

## Fix: every node as a hint, and a seed vpreset

operating_point_hints now returns every node of the pll level and of its blocks. Device-internal nodes are left out, and so are the nodes that only the ends of rppd segments touch, which are found from the netlist, because KLU refuses a .nodeset on them. When the solve from the given hints fails, the deck is solved at a seed vpreset (0.45, 0.55, 0.50, 0.60 and 0.75 V in turn) and the requested vpreset is solved from that solution. The benches hand the hints to every later run, so an operating point at another vpreset and every transient operating point start from a whole solution. Where a node appears twice among the hints, the later value is used. No circuit, option or limit changed.

`python3 -m scripts.operating_point_sweep --free-run-ns 10` solves the plain operating point from the bias hints at every corner and at vpreset 0.45 to 0.80 V in 0.05 V steps, all with KLU, and then runs 10 ns of the free-running whole deck at typical (vpreset 0.65 V) from the hints of that solution.

| Corner | Failed before (vpreset, V) | Failed after | Reached from a seed |
|---|---|---|---|
| typical | 0.60, 0.65, 0.70, 0.80 | none | 0.60, 0.65, 0.70, 0.80 |
| slow | 0.50 | none | 0.50 |
| fast | 0.80 | none | 0.80 |

The figures before come from the same script on the previous operating_point_hints. A plain operating point takes 10 to 21 s of wall time when the first solve converges and 25 to 42 s when it needs a seed. The 10 ns free run at typical converged its transient operating point with KLU without any stepping and did not fall back. It took 3,244 time steps and 35.5 s of transient analysis (10.9 ms a step), and its operating point 0.25 s. The same free run from the bias hints alone, as the benches ran it before, failed its transient operating point with KLU and fell back to the default solver, which needed 35.5 s of source stepping for the operating point and 65.9 s for the transient (20.3 ms a step here, and 39 to 44 ms a step in the CI run). The tank edges of the two runs agree within 0.001 ps, and both read 6.396077 GHz over 5 to 10 ns. Every run named here simulates the schematic on the ngspice 45 in /usr/local/bin with one thread.
