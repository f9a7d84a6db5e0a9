# Oscillator: frequency pushing by the tail current and the noise it carries

The free-running oscillator moves by about -170 MHz for each mA of tail current on the schematic at typical, and every noise current that reaches the tail node or the tank's common mode at baseband reaches the phase through this pushing. It comes from the cross-coupled pairs, whose capacitance grows with the swing, and not from the varactors. The pushing was not lowered. The tail filter and the tail's length lower the noise that it carries, and the varactor's bias was left where it is, because moving it does not change the pushing.

## Cause

The pushing follows the swing. A tail current 6 uA of ibias higher (90 uA of tail) raises the differential swing by 0.046 Vpp and lowers the frequency by 15.4 MHz, about -335 MHz/Vpp. A DC current of 50 uA drawn from or fed into each tank node at a fixed tail current changes the swing by 0.052 Vpp and the frequency by 18.8 MHz, about -362 MHz/Vpp, so the tank's own mean sensitivity, through which the pairs' baseband noise reaches the phase, is the same mechanism. The tail node moves by 0.17 V/mA and the tank's common mode by half of that.

Each candidate was removed in turn, and the pushing stayed within the spread of the runs unless the table says otherwise.

| Run (typical, band 8, trim code 16, vtune 0.575 V unless named) | Pushing (MHz/mA) |
|---|---|
| committed core, vtune 0.35, 0.46, 0.575, 0.69 and 0.80 V | -186.8, -177.0, -171.7, -177.2, -179.3 |
| the four varactors replaced by 89 fF cap_cmim | -170.5 |
| section b's gate bias 150 mV lower, 150 mV higher | -175.7, -169.5 |
| divider and converter removed from the tank | -175.1 |
| band 0 (every bank bit off), band 15 (every bit on) | -201.2, -149.3 |
| trim code 0, trim code 31 | -185.3, -160.6 |
| junctions of the PMOS pair removed (as and ad near 0) | -177.4 |
| junctions of the NMOS pair and segments removed | -173.9 |
| tail at 0.52 um, width doubled | -169.2 |
| 3 pF from the tail to vdd, 10 pF to vdd, 3 pF to vss | -156.5, -153.8, -153.8 |
| tail filter, tail at 0.52 um (15:1), section a at 4 kohm | -175.3 |

The pushing hardly moves with vtune, while each varactor section's gain changes several times over the window, and it stays with linear capacitors in place of the varactors. The amplitude-to-frequency conversion of the AC-coupled gates is small because the two sections' curvatures cancel where the gain is flat. To first order the conversion is the swing times the slope of Kvco in vtune, which gives an estimate of about 2 MHz/mA here. Cancelling -170 MHz/mA with a varactor would need a Kvco slope near 11 GHz/V^2, which the tap-spread row does not allow. The bank's share grows with the number of bits on, but in proportion to the tank's capacitance. The remainder is the pairs' gate capacitance, whose triode share grows with the swing. A tail capacitor holds the PMOS pair's sources steady over the cycle and takes about 10 % off, but it could not be kept (attempts below).

## Measurements

The pushing in the table is the frequency change of oscillator free runs (fabclk.oscillator.run_points, 20 ns, read over the last 6 ns) with ibias at 97 and 103 uA, divided by 15 times the 6 uA step, so it is per nominal tail current. The varied cells were written into each run's netlist, and the figures are from the schematic. The runs are in build/explore/runs of this worktree.

The phase_noise bench reads its own pushing from the mean of the tail's sensitivity, a DC current held for 9 ns at the tail node (-1.04 rad/pC, 166 MHz/mA, at typical on the schematic before the change). The varactor gates' 7 ns time constant through 10 kohm is not settled within that dwell (pending item isf-push-dwell), so the bench's figure moves with the gate resistors. Below 1 MHz the gates hold their bias, and the DC runs above give the figure that carries the noise.

## Noise that the pushing carries

| Part | Before | After |
|---|---|---|
| tail filter | 100 kohm rppd, 15 pF, bypass 4 x 5 um, dummy 2 x 5 um | 1 Mohm rhigh, 34 pF and 6 pF of the tail's gate, bypass 16 x 5 um, dummy 9 x 5 um |
| tail mirror | 750/0.26 um and 50/0.26 um (15:1) | 1500/0.52 um and 97.5/0.52 um (15.4:1) |
| section a gate resistors | 10 kohm | 4 kohm |

The phase_noise bench on the schematic, trimmed mode, estimates:

| Corner | 100 kHz before | 100 kHz after | 1 MHz before | 1 MHz after | Bench pushing before, after (MHz/mA) |
|---|---|---|---|---|---|
| typical | -60.6 | -76.6 | -98.5 | -107.5 | 166, 168 |
| slow | -62.5 | -78.7 | -100.6 | -107.9 | 153, 154 |
| fast | -59.3 | -74.6 | -96.6 | -107.3 | 169, 171 |

The figures are dBc/Hz, from `python3 -m fabclk.phase_noise --corner C` into build/runs/pn_base_C (commit 0417558) and build/runs/pn_a5_C (this change). Their flicker and thermal parts are -82.6 and -77.9 dBc/Hz at 100 kHz and -113.1 and -108.9 dBc/Hz at 1 MHz at typical, against -65.4, -62.3, -106.8 and -99.2 dBc/Hz before. Neither row is met (at most -113 dBc/Hz at 1 MHz and -90 dBc/Hz at 100 kHz). At typical the filter resistor sets 100 kHz (-78.5 dBc/Hz alone) and the tail device 1 MHz (-109.6 dBc/Hz alone, mostly its baseband thermal noise through the pushing). The pairs and the coil alone come to about -113 dBc/Hz at 1 MHz and -91 dBc/Hz at 100 kHz, also through the tank's mean sensitivity.

The filter cannot be made quieter within the bias wait. Its noise at 100 kHz is sqrt(4kT/R)/(2 pi f C), and the 100 uA bias must slew C down by about 0.6 V from vdd before bias_settle falls, so C stays near 40 pF (within 0.1 mV in 450 ns at slow in benches/blocks/tail_filter_tb.sp). R is held at 1 Mohm by the tail's gate current, which flows through it once the bypass opens:

| Corner | Gate above the diode (mV) | Tail current, bypass closed, open (mA) |
|---|---|---|
| typical | 0.88 | 1.487, 1.469 |
| slow | 0.42 | 1.472, 1.466 |
| fast | 1.10 | 1.510, 1.483 |
| slow_cold | 0.28 | 1.427, 1.420 |
| fast_hot | 2.61 | 1.496, 1.450 |

The tail moves to its open value with the filter's 40 us time constant, after the trim search has begun. These are operating points of benches/blocks/tail_filter_tb.sp with the bypass open and closed, schematic.

## Oscillator figures and the bands rows

The swing sets the gain at the window's lower tap at fast, where section a peaks, so the mirror ratio went to 15.4:1 to give back the swing at fast. The 0.52 um tail draws less current than the 0.26 um one at the 0.44 V on its drain at fast, and the filter's drop takes about 2 % more. With 15:1 the fast spread rose by 4.8 points (attempts below).

| Corner | band_overlap_window before, after (%) | kvco_tap_spread before, after (%) | Swing at 6.4 GHz before, after (Vpp) |
|---|---|---|---|
| typical | 47.79, 47.88 | 8.77, 9.58 | 1.532, 1.553 |
| slow | 36.08, 36.07 | 10.70, 12.47 | 1.483, 1.522 |
| fast | 58.04, 58.02 | 18.06, 19.09 | 1.544, 1.546 |

These are the bands bench's own figures on the schematic cells (build/runs/bands_base_C and bands_a5_C), where 6.4 GHz falls in bands 13 to 15, not in bands 7 to 9 as on the extracted core, so they show the direction of the change and not the rows' values. The spread rises by 1.0 point at fast and 1.8 points at slow, the window overlap does not move, and the slowest point of the bench moved 0.47 MHz between its last two windows at slow against its limit of 0.5 MHz (0.29 MHz before).

At slow, benches/blocks/vco_tb.sp gives 1.582 Vpp of differential swing (1.546 before), 0.207 V of headroom between vdd and the tail (0.221 V), 1.62 mA from the supply (1.55 mA) and 6.582 GHz (6.592 GHz) in band 9 at code 16 and 0.6 V, and benches/blocks/vco_startup_tb.sp a start-up gain of 2.12 (2.10), schematic (build/runs/vco_a5_slow and su_a5_slow).

## Varactor gate and section b bias noise

The bench holds the tank and tail nodes and counts each device's noise current into them, so a noise voltage on a varactor gate, which moves the frequency through the capacitance, is not counted. These parts are estimated by hand from the frequency's sensitivity to each gate's bias (free runs with the resistors' far end moved by 10 mV either way) and the gate noise 4kTR, flat to about 23 MHz with 10 kohm and 0.7 pF.

| Corner | Section a, both gates (MHz/V) | Section b, both gates (MHz/V) | vbias_b noise at 100 kHz, 1 MHz (nV/rtHz) |
|---|---|---|---|
| typical, band 8, code 16 | 200 | 25 | 25.6, 11.5 |
| slow, band 7, code 23 | 182 | 54 | 30.7, 14.1 |
| fast, band 9, code 18 | 195 | 24 | 21.8, 9.5 |

With 10 kohm the two section a resistors give about -117.8 dBc/Hz at 1 MHz and -97.8 dBc/Hz at 100 kHz at typical, close to the tank's own level. 4 kohm lowers them to about -121.8 and -101.8 dBc/Hz. Each resistor loads its tank side with about 7 kohm through the coupling capacitor, which costs 0.2 dB in the bench (-108.83 against -108.62 dBc/Hz at 1 MHz at typical, build/runs/pn_a2g10_typical against pn_a2_typical, both with the tail at 0.78 um). Section b's resistors and its divider stay, since they give at most about -98.6 dBc/Hz at 100 kHz and -124.4 dBc/Hz at 1 MHz at slow, mostly the divider's flicker. A filter after the divider with a corner below 100 kHz would need a bypass of its own to settle within the band search.

## Attempts

| Attempt | Figure | Why it failed |
|---|---|---|
| tail at 1500/0.52 um with 15:1 | the same phase noise within 0.1 dB (build/runs/pn_a4_C) | kvco_tap_spread at fast rose from 18.06 to 22.88 % on the schematic, with the swing at 6.4 GHz 1.3 % lower |
| tail at 1125/0.39 um (15:1) | -75.6 and -106.6 dBc/Hz at typical, 1 dB above 0.52 um | kvco_tap_spread at fast 22.43 % |
| tail at 750/0.26 um with the new filter | -74.0 and -104.9 dBc/Hz at typical | 2.5 dB above 0.52 um at 1 MHz |
| 1.5 Mohm in the tail filter, tail at 2250/0.78 um | -79.3 dBc/Hz at 100 kHz at typical, 1.7 dB below 1 Mohm | the gate sat 2.3, 3.0 and 6.6 mV above the diode at typical, fast and fast_hot, 3.3 to 7.7 % of the tail current |
| tail at 2250/0.78 um with 1 Mohm and 25 pF, as in commit 819c223 without its tail capacitor | -77.1 and -108.4 dBc/Hz at typical, about 1 dB below 0.52 um | the bands bench at slow read band 0 at 0.76 V moving 0.57 MHz between its last two windows, against 0.5 MHz, because the larger tail device slows the tail node's settling from each kick; at fast the low tap's gain rose from 216 to 228 MHz/V |
| 3 pF cap_cmim from the tail to vdd (commit 819c223) | 0.4 and 0.2 dB at 100 kHz and 1 MHz at typical, pushing 10 % lower | the bands bench's points moved 1.4 MHz within 5 ns at slow (0.83 MHz with 1 pF), the same with the capacitor to vss |
| thick-oxide tail and diode (sg13_hv_pmos 2250/0.78 um), which draw no gate current | ib_vco at 0.22 V at slow_cold | the bias block's cascoded sink leaves compliance, and the PMOS bypass would not turn on at that level |
| tail width cut to 750 and 1125 um at 0.78 um, for a lower gm (10.2 and 12.4 mS against 15.2 mS at slow) | the current falls by 6.1 and 4.4 % between 0.85 and 0.95 V on the tail at slow, against 3.1 % at 2250 um | the narrower devices run out of saturation at the 0.2 V that the tail has at slow, and their flicker rises; not run in the bench |
| section b's bias moved off its knee by 150 mV either way | pushing -175.7 and -169.5 MHz/mA | the varactors do not carry the pushing |

## Runs

All figures come from the schematic. The pushing, sensitivity, settling and bias runs are in build/explore of this worktree (push.py, drift.py, var/, runs/), the gate-current operating points in build/explore/tfop4_C, and the bands bench runs in build/runs/bands_base_C, bands_a4_C, bands_a5_C and bands_a6_C (build/explore/bands_var.py, the bench's measure_bands on the schematic cells of each design).
