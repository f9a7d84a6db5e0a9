# Deterministic jitter at slow: clk1g6 edges at fixed places in the reference cycle

With the core and bank extracted, the lockstep bench read 1.06 ps of deterministic jitter at slow, over the 1 ps of row deterministic_jitter (0.084 ps at typical and 0.155 ps at fast). The schematic had read 0.79 ps at slow.

## What the run shows

In the closed-loop run at slow (signoff run of signoff/pll.toml before the clean-clone CI run, build/signoff/pll/spec/lockstep/slow/lockstep.txt), the clk1g6 edges of the last five reference cycles were fitted to a straight line. Six of the eight edges of each cycle lie within 0.1 ps of it. The sixth sits 0.41 to 0.54 ps late and the seventh 0.41 to 0.76 ps early, and both are larger on alternate cycles.

| clk1g6 edge in the cycle | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| deviation, cycle 1 (ps) | -0.01 | -0.01 | -0.02 | -0.06 | -0.08 | +0.41 | -0.42 | +0.06 |
| deviation, cycle 2 (ps) | +0.09 | +0.04 | +0.01 | -0.04 | -0.05 | +0.54 | -0.75 | +0.12 |

The fb edges alternate by about 0.9 ps between even and odd reference cycles, while the ref edges stay within 0.02 ps.

## Probable cause

The disturbance is tied to a fixed place in the reference cycle, so it comes from the feedback divider rather than the loop. div16 sits on vdd and is clocked by clk3g2_a, the quiet domain's 3.2 GHz clock that also drives outbuf, so the charge that its stages kick back into clk3g2_a when the last ones switch moves the outbuf edges there. The alternation at 100 MHz matches the tap flop (tspc_div2), which is clocked straight from fb and loads it differently on alternate cycles. The reference side had the same fault and takes ref to its logic-clock flop through its own kit buffer.

## Fix

Not applied yet. The planned fix buffers clk3g2_a into div16 and fb_div into the tap flop with kit buffers on vdd, as on the reference side, and then reruns the lockstep bench at every corner.
