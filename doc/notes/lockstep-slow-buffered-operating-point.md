# Lockstep bench: operating point at slow with the feedback buffers

With clk3g2_a buffered into div16 and fb_div buffered into the tap flop, the lockstep bench at slow failed at the preset trim code 16 before its offset runs. The whole deck's plain operating point at vpreset 0.600 V did not converge from the bias hints, nor from any of the seed vpresets (0.45 to 0.75 V), with ngspice naming the bandgap transistor xpll.xbias.xqa. The first coarse free run still converged on KLU from the bias hints alone, but the second, at 0.5774 V, failed its transient operating point on KLU and on the default solver. With only the bias hints there was nothing else to fall back to, and the bench exited non-zero.

The unbuffered deck at the same corner and code solved the plain operating point at 0.600 V, and its coarse runs at 0.600 and 0.5775 V converged from those hints (clean-clone CI run, 598 hints a run). In the trimmed mode (trim code 23 at slow) the buffered deck solved the plain operating point at 0.600 V at the first try. A buffer ahead of the tap flop had already broken the whole deck's operating point once (note "pll: the reference edge follows the feedback edge").

When the plain operating point fails at the run's own code, the bench now solves it at the other mode's code (the trimmed code in the fallback mode, the preset code in the trimmed mode) and reaches the run's code from that solution. It still prints the failure and keeps the hints when both fail.

The failed run is `signoff sim signoff/pll.toml lockstep --corner slow --out build/signoff/ls_slow_1` (the bench before its trimmed mode, so at code 16). It simulated the extracted core and bank.

At typical the buffered deck failed the plain operating point in both modes, on KLU, from every seed and from the other mode's code (note "Deterministic jitter at slow: clk1g6 edges at fixed places in the reference cycle"). Plain operating points of that deck outside the bench showed the cause in div16's clock buffer, whose input sits at cml2cmos's self-biased mid-rail level at DC. The default solver solved it at vpreset 0.75 V from the bias hints once clk_div and fb_tap were hinted to ground, but at 0.55, 0.57 and 0.60 V it fell through gmin and source stepping to the slow transient operating point. Every plain operating point that fails on KLU is now tried once more on the default solver with those two hints, before the next seed.
