# Whole deck: the logic's en and the oscillator start

The whole deck was first run with every logic pin (band, trim, en, hold, pump_en) driven by the logic through d_cosim. The logic holds en low in RESET, and en rose only on the third clk_logic edge after the reset release, at 26.8 ns with the reference starting at 1 ns. The bias and the oscillator were off at the operating point, the tank kick of the .ic died away within 5 ns, and the oscillator never started after en rose. A transient carries no device noise and the deck is exactly symmetric, so nothing grows from a dead tank. In a 120 ns run at typical the tank swing stayed at 0 V to the end, although the hold opened at 56.8 ns, on the second clk_logic edge after the bias-wait write at 45 ns.

A kick into the tank after en rises would be a source inside the IP, so in the logic's drive of the whole deck (`logic="cosim"` in fabclk/deck.py) en comes from a source through 100 ohm from the start, as in the trim bench. The logic's own en drives a kit-buffer load, and every closed-loop run fails unless it is high from the release to the end. Band, trim, hold and pump_en come from the logic.

Two further effects of the logic on the deck were found on the way.

- Verilator does not fire an asynchronous reset on a signal that starts low, so the logic's outputs stayed at zero until the first clk_logic edge. The library is now built with `--x-initial-edge`, and the outputs take their reset values on the first evaluation of the transient (about 0.1 ns in).
- The bridges do not change at the operating point, so the operating point saw every logic output low, with the hold switch open and band and trim at code 0. The deck now sets the driven pins (band, trim, hold and pump_en) to their reset values with an .ic, which holds only during the operating point. The bridges pull them low for the first 0.1 ns of the transient, so the benches read hold and pump_en only from 1 ns on.

## Open: free-run frequency with the logic

With the logic in the deck, a free run at typical runs about 176 ppm faster than the same run on sources. The deck's other changes (the reference as a PWL with a fixed phase up to 45 ns, and the operating point on sources at the reset codes) reproduce the earlier run exactly, so the offset comes with the logic. Moving the trim pins, or the band pins, back onto sources leaves it unchanged. The hold and pump_en bridges, the .ic on the pins and the 0.1 ns start of the bridges remain as causes. The loop and lockstep benches solve vpreset from their own free runs, so a constant offset is taken up there, but a slow drift would not be.

| Run (typical, schematic) | Tank frequency, 15 to 30 ns (GHz) | Against the run on sources (ppm) |
|---|---|---|
| whole deck before the logic, pins on sources | 6.362186 | 0 |
| new deck, pins on sources at the reset codes | 6.362186 | 0.00 |
| new deck with the logic | 6.363304 | +175.8 |
| new deck with the logic, trim pins on sources | | +176.7 |
| new deck with the logic, band pins on sources | | +176.8 |

The runs are 30 ns free runs of fabclk/deck.py at vpreset 0.6564 V and 50 steps a cycle with KLU, the logic run being `python3 -m scripts.cosim_probe --stop-ns 30`, and the others the same deck with the named pins on sources. Every figure here is schematic.

## Release and cost

In a 120 ns run at typical (`python3 -m scripts.cosim_probe --stop-ns 120 --release-ns 43 --ref-delay-ns 0.0855`) the logic opened the hold and started the pump at 60.86 ns, 17.9 ns after the bias-wait write, with the logic's en high from 26.78 ns. The reference was placed from the free run to start the feedback edge about 100 ps late, and the first closed-loop error was +159 ps. The oscillator started 0.55 % slow at this vpreset, and the loop pulled it from 6.3648 GHz at the release to 6.3778 GHz at 120 ns while the error grew to +388 ps.

The logic's bridges add time points. The 30 ns free run took 13,041 steps and 142.6 s of transient CPU (10.9 ms a step) against 9,693 steps and 88.9 s (9.2 ms a step) on sources, and the 120 ns run took 52,677 steps and 597.6 s (11.3 ms a step). The same deck on sources took 10.4 ms a step at another time, so about a tenth of the change a step is the machine's load.

## Status

The loop and lockstep benches still drive band, trim, hold, en and pump_en from sources through 100 ohm (`logic="sources"`, the deck's default), because neither bench has been run to the end with the logic and the free-run offset above is not understood. The logic's drive is built and kept in fabclk/deck.py and run by scripts/cosim_probe.py. Both items are open in signoff/pending (cosim-whole-deck).
