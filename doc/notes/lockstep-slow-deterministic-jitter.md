# Deterministic jitter at slow: clk1g6 edges at fixed places in the reference cycle

With the core and bank extracted, the lockstep bench read 1.06 ps of deterministic jitter at slow, over the 1 ps of row deterministic_jitter (0.084 ps at typical and 0.155 ps at fast). The schematic had read 0.79 ps at slow.

## What the run shows

In the closed-loop run at slow (signoff run of signoff/pll.toml before the clean-clone CI run, build/signoff/pll/spec/lockstep/slow/lockstep.txt), the clk1g6 edges of the last five reference cycles were fitted to a straight line. Six of the eight edges of each cycle lie within 0.1 ps of it. The sixth sits 0.41 to 0.54 ps late and the seventh 0.41 to 0.76 ps early, and both are larger on alternate cycles.

| clk1g6 edge in the cycle | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| deviation, cycle 1 (ps) | -0.01 | -0.01 | -0.02 | -0.06 | -0.08 | +0.41 | -0.42 | +0.06 |
| deviation, cycle 2 (ps) | +0.09 | +0.04 | +0.01 | -0.04 | -0.05 | +0.54 | -0.75 | +0.12 |

The fb edges alternate by about 0.9 ps between even and odd reference cycles, while the ref edges stay within 0.02 ps.

The clean-clone CI run of the same circuit (trim code 16) read 1.059 ps again, and its closed-loop run splits the deviation between the tank and the clock path. Each clk1g6 edge was paired with the last tank edge before it, and both sets were fitted to straight lines over the last five reference cycles.

| Edges of the last five reference cycles against a straight fit | peak to peak (ps) |
|---|---|
| clk1g6 | 1.02 |
| the tank edge before each clk1g6 edge | 0.05 |
| every tank edge | 0.06 |

The tank is clean, so the whole deviation arises between the tank and clk1g6, in div_cml2, cml2cmos and outbuf. The fb edge comes about 2.06 ns after the first clk1g6 edge of each cycle, between the fourth and the fifth, and the disturbed edges follow it by 1.06 and 1.69 ns. The switching supply (vdd less vss, averaged over the 100 ps before each clk1g6 edge) reads 3.1 mV below its mean before the fifth edge and 3.7 mV above it before the sixth, and stays within 1.4 mV of it before the others, while the quiet supply stays within 0.2 mV of its mean. The logic clock switches about 0.5 ns after the ref edge (0.55 ns when it rises, 0.46 ns when it falls), rising on one cycle and falling on the next, and it strobes the three comparators. At typical the same path moves by at most 0.06 ps. The clock path at slow runs close to its limit (note "Clock path at slow: clk1g6 loses edges in the testbench"), which would make it more sensitive to what reaches it.

## Probable cause

The disturbance is tied to a fixed place in the reference cycle, so it comes from the feedback divider rather than the loop. div16 sits on vdd and is clocked by clk3g2_a, the quiet domain's 3.2 GHz clock that also drives outbuf, so the charge that its stages kick back into clk3g2_a when the last ones switch moves the outbuf edges there. The alternation at 100 MHz matches the tap flop (tspc_div2), which is clocked straight from fb and loads it differently on alternate cycles. The reference side had the same fault and takes ref to its logic-clock flop through its own kit buffer.

The three comparators, strobed by clk_logic at 100 MHz, are a second candidate. Their bias (ib_cmp) comes from a PMOS mirror on the beta multiplier's pbias, the same gate that sets ib_cml for div_cml2, and the diodes that take it sit on the switching ground.

## Attempts

The attempts below run in the trimmed mode, where the trim balance of the oscillator gives code 23 at slow. The lockstep bench's figures of the fallback mode (code 16) are named as such.

### Attempt 1: kit buffers ahead of div16 and the tap flop

clk3g2_a reaches div16 through an sg13g2_buf_2 (xdivclk, net clk_div) and fb_div reaches the tap flop through an sg13g2_buf_1 (xfbtap, net fb_tap), both on vdd, as the reference side takes ref to its logic-clock flop.

| Net | Load before | Load after |
|---|---|---|
| clk3g2_a (quiet domain, cml2cmos driver 6 and 13.2 um) | outbuf inputs (11.2 um of gate) and div16's first clock (7.5 um) | outbuf inputs and buf_2's input (1.64 um) |
| clk_div (buf_2 output stage, 1.48 and 2.24 um) | | div16's first clock (7.5 um), fanout about 2 at 3.2 GHz |
| fb_div (div16's output inverter) | buf_4's input (2.42 um) | buf_4's and buf_1's inputs (3.81 um) |
| fb (buf_4 output) | pfd, lock sense, tap flop's clock (7.5 um) and 20 fF | pfd, lock sense and 20 fF |
| fb_tap (buf_1 output stage, 0.74 and 1.12 um) | | tap flop's clock (7.5 um), fanout 4 at 100 MHz |

Every gate here is 0.13 um long. Both buffers draw their current from the switching domain, and the quiet domain's clk3g2_a carries 5.9 um less gate than before.

Attempt 1 met the row at slow. In the trimmed mode (trim code 23) the lockstep bench read 0.279 ps of deterministic jitter, against 1.059 ps in the clean-clone CI run at code 16 without the buffers, with lock_count_sign, quiet_supply_ripple (0.118 mV) and both start rows met and 6.83 mW of analog power. The run is `signoff sim signoff/pll.toml lockstep --corner slow` on the extracted core and bank, made alone on the machine through a local configuration with patience 10 (run folder build/signoff/ls_slow_trim of branch dj). It does not separate the buffers' share from the trim code's, since no run at code 23 without the buffers was made.

The buffered deck then failed its whole-deck operating point at typical in both modes, on KLU, from every seed vpreset and from the other mode's code. With the same hints, a plain operating point of the unbuffered deck and of a deck with the tap flop's buffer alone converged, and one with div16's clock buffer alone did not, so the buffer whose input sits on cml2cmos's self-biased mid-rail output at DC is the cause. The default solver converged from the bias hints once clk_div and fb_tap were hinted to ground, and solve_operating_point now falls back to that when KLU fails (note "Lockstep bench: operating point at slow with the feedback buffers").

| Run | Mode, code | Result |
|---|---|---|
| `signoff sim signoff/pll.toml lockstep --corner slow --out build/signoff/ls_slow_1` | fallback, 16 | failed, operating point |
| `signoff sim signoff/pll.toml lockstep --corner slow --out build/signoff/ls_slow_1t` | trimmed, 23 | stopped, machine shared with a CI run |
| `signoff sim build/patient.toml lockstep --corner slow --out build/signoff/ls_slow_trim` | trimmed, 23 | 0.279 ps, met |
| the same at typical, both modes, before the solver fallback | trimmed 18, fallback 16 | failed, operating point |

### Attempts 2 and 3

Both were drawn on top of attempt 1 and started at slow, and both runs were stopped once attempt 1 had met the row. Attempt 2 fed the comparators' ib_cmp through a pi filter (2 pF cap_cmim to vdd_quiet at the mirror, 3 kohm rppd, 2 pF to vss at the diodes), and attempt 3 put div16, its clock buffer and the tap flop on a branch of vdd through about 10 ohm of rppd with a decoupling cell of its own. Neither has a figure, and neither is in the design.
