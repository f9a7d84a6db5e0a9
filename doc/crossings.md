# Oscillator at the crossings

The symmetry trim must null the untrimmed tank common-mode error at every corner that the specification's ranges allow, with room left for the comparator. The oscillator was therefore run outside CI at the two crossings below, besides the three sign-off corners, by `make crossings-vco` (scripts/crossings_vco.py). Each point is a 25 ns free run of the vco level with the div_cml2 and cml2cmos load, vtune held at mid-window through the lpf, at band 8, read over its last 3 ns of whole cycles. The balance error is (tankp + tankn)/2 less half the tail node. Every figure is schematic, without mismatch.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.14 V | -40 C | bcs |
| fast_hot | ff | 1.14 V | 125 C | wcs |

## Rule

The search ends within one step of the comparator's null, and the comparator offset is up to 8 mV either way. The range therefore passes when code 0 leaves the balance error at least 8 mV above zero and code 31 at least 8 mV below it. The margin is the lesser of the two overshoots, and a negative margin is a failure. The remaining budget of the ±20 mV row is the 4 mV residual and the 3 mV sense ripple.

## Results

The first run used the segments sized at the three corners (main pair 26 um, segments from 1.05 um). At slow_cold code 0 reached only +5.15 mV against the untrimmed -11.36 mV, a margin of -2.85 mV. The main pair was reduced to 23 um and the segments scaled to 1.25, 2.5, 5, 10 and 20 um, so that code 16 keeps the same width. The table gives the resized trim, run by `python3 -m scripts.crossings_vco --corners slow_cold fast_hot typical slow fast`.

| Corner | Code 0 (mV) | Code 16, untrimmed (mV) | Code 31 (mV) | Margin (mV) | Largest step (mV) | Result |
|---|---|---|---|---|---|---|
| slow_cold | 12.83 | -10.75 | -21.00 | 4.83 | 2.20 | passes |
| fast_hot | 56.39 | 20.73 | 4.41 | -12.41 | 3.24 | fails |
| typical | 28.58 | 0.60 | -11.71 | 3.71 | 2.61 | passes |
| slow | 46.13 | 9.41 | -7.67 | -0.33 | 3.26 | fails |
| fast | 22.22 | -0.15 | -10.06 | 2.06 | 2.10 | passes |

The slow sign-off corner also misses the rule, by 0.33 mV at code 31. At fast_hot the untrimmed error is +20.7 mV and code 31 brings it only to +4.4 mV, so the range falls 12.4 mV short. The tail node sits at 0.78 V there, against 0.87 V at typical. Widening the segments further cannot fix this while code 16 stays balanced at typical. Binary width segments add their range in proportion to the logarithm of the width, so codes 17 to 31 give less range than codes 0 to 15, and slow and fast_hot need the larger range above code 16. The fix needs the balanced code moved below 16 (with the logic's preset code) or segments that switch width out of the pair. Until then fast_hot and slow are open items.

Row trim_common_mode is therefore missed at fast_hot. The search there ends on code 31 with the error still positive, so it sets trim_fail and keeps the preset code (logic document, Trim search), and the tank common mode stays at its untrimmed error of +20.73 mV, outside the ±20 mV row. A trim search on transistors at fast process, 1.26 V and 125 C ends the same way: code 16 is kept, at 22.1 mV nominal and 21.0 to 22.9 mV over ten mismatch samples (`signoff sim signoff/pll.toml trim --corner fast --at temp=125` at 3d18977, extracted core, bank and tail filter).

The frequency at band 8 and mid-window is 6.67 GHz at slow_cold and 6.17 GHz at fast_hot. The bands bench was not run at the crossings, so coverage and gain there are not measured yet.

## Block testbenches at the crossings

`make crossings` (scripts/crossings.py) runs each block's own testbench from benches/blocks/ at the two crossings and holds its figures to the block's budget. The testbenches of the clock path and the reference side now feed their blocks through the pll level's supply arrangement, a lead of 0.3 ohm and 0.5 nH on the supply. The table is the run's output, with tspc_tb's fmax_ghz given in GHz (the testbench printed it in Hz at the time and has since been corrected).

| Testbench | Corner | Figure | Value | Budget |
|---|---|---|---|---|
| bias_tb | slow_cold | icp_r_v | 2.529 | met |
| bias_tb | fast_hot | icp_r_v | 2.482 | met |
| comparator_tb | slow_cold | decision_plus2mv_trim | 1 | met |
| comparator_tb | slow_cold | decision_plus2mv_high | 1 | met |
| comparator_tb | slow_cold | decision_plus2mv_low | 1 | met |
| comparator_tb | slow_cold | decision_minus2mv_trim | 0 | met |
| comparator_tb | slow_cold | decision_minus2mv_high | 0 | met |
| comparator_tb | slow_cold | decision_minus2mv_low | 0 | met |
| comparator_tb | fast_hot | decision_plus2mv_trim | 1 | met |
| comparator_tb | fast_hot | decision_plus2mv_high | 1 | met |
| comparator_tb | fast_hot | decision_plus2mv_low | 1 | met |
| comparator_tb | fast_hot | decision_minus2mv_trim | 0 | met |
| comparator_tb | fast_hot | decision_minus2mv_high | 0 | met |
| comparator_tb | fast_hot | decision_minus2mv_low | 0 | met |
| pfd_tb | slow_cold | run | failed | |
| pfd_tb | fast_hot | local_gain_min | 0.9629 | met |
| cp_tb | slow_cold | equivalent_offset_ps | -5.95 | missed |
| cp_tb | fast_hot | equivalent_offset_ps | -4.784 | met |
| lock_sense_tb | slow_cold | run | failed | |
| lock_sense_tb | fast_hot | phase_ok_lag | 0 | met |
| lock_sense_tb | fast_hot | phase_ok_lead | 0 | met |
| lock_sense_tb | fast_hot | phase_ok_aligned | 1 | met |
| lpf_tb | slow_cold | run | failed | |
| lpf_tb | fast_hot | window_v | 0.4275 | met |
| div_cml2_tb | slow_cold | converter output | no clock | missed |
| div_cml2_tb | fast_hot | fmax_chain_ghz | 9.5 | met |
| div_cml2_tb | fast_hot | conv_duty_pct | 52.48 | met |
| tspc_tb | slow_cold | fmax_ghz | 4.5 | met |
| tspc_tb | fast_hot | fmax_ghz | 6.5 | met |
| div16_tb | slow_cold | division_ratio | 16 | met |
| div16_tb | fast_hot | division_ratio | 16 | met |
| outbuf_tb | slow_cold | clk3g2_duty_pct | 56.01 | missed |
| outbuf_tb | slow_cold | clk1g6_duty_pct | 46.99 | met |
| outbuf_tb | fast_hot | clk3g2_duty_pct | 50.01 | met |
| outbuf_tb | fast_hot | clk1g6_duty_pct | 50.99 | met |
| refbuf_tb | slow_cold | run | failed | |

The clock path gives no clock at slow_cold, so the PLL does not lock at slow process, 1.14 V and -40 C. With the oscillator level on its own bias at 6.10 to 6.76 GHz (band 0 at 0.3 V, bands 8 and 15 at 0.6 V, band 15 at 0.85 V), and with cml2cmos, outbuf into an sg13g2_buf_8 and 50 fF on each output, and div16 through the level's sg13g2_buf_2 as loads, div_cml2 still divides (0.30 V peak to peak differential about a 1.02 V common mode). The converter's inverter stages no longer swing at 3.2 GHz, and clk3g2_a stays between -0.02 and 0.28 V. clk3g2, clk1g6, fb and tap100m stay still, so the band search reads no count and the loop cannot lock. This holds with resistors, capacitors and bipolars at wcs and again at bcs. The same chain converts at 1.26 V and -40 C on slow process, and at 1.14 V and -40 C on typical process. The bias block has not settled by the end of the default bias wait at this crossing either. These figures come from schematic runs of that chain outside make crossings, whose own div_cml2_tb run stopped at its transient operating point there.

Four more runs failed at slow_cold. pfd_tb, lock_sense_tb and refbuf_tb stopped at their transient operating point ("timestep too small" at the supply lead's inner node), and lpf_tb ran but its hold-settling measurement found no crossing of the 1 mV band inside the run. None of these were repeated with a changed deck, so those blocks have no crossing figures at slow_cold. Two figures missed their budget at slow_cold: the pump's equivalent offset (-5.95 ps against 5 ps) and the 3.2 GHz duty of the output buffer (56.0 % against 45-55 %). The open items are listed in signoff/pending under crossings.

## CPU

Each point costs 13 to 15 s of ngspice transient analysis time (about 8,000 time points at 50 a cycle, one thread), and one corner's seven points run in one ngspice process.
