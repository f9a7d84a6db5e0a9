# Logic: band search longer than planned

The plan gave the band search 4 to 10 µs. A decision that resolves a quarter of the smallest band step (9 MHz) needs 711 logic cycles of tap100m counting, so each fine window is 720 cycles (7.2 µs), and choosing the nearer of two straddling bands needs two of them.

The first coarse successive approximation used 64-cycle windows, whose count can be one off (100 MHz) when a trial band lies near 6.4 GHz. In case cold_start_trim of the logic bench it kept band 10, which lies 58 MHz below 6.4 GHz, instead of band 8, the highest band above it. The fine walk measured bands 10, 9 and 8 and kept band 9, and the band search took 2481 cycles (24.8 µs), against 1752 cycles with two fine windows. The coarse windows were lengthened to 128 cycles (50 MHz a count), which costs 256 cycles and saves a 729-cycle fine window whenever the coarse search would have ended off. Every case of the logic bench now needs two fine windows, and the band search takes 2008 cycles (20.1 µs). The stretch row on lock time (8 µs) is therefore not met by the logic's timing.

The figures here come from `python3 -m fabclk.logic_bench` (the RTL on Verilator around the phase-domain model), not from a schematic.
