# vco_core: oscillator gain across the vtune window

The first varactor had its gates on the tank (common mode about 0.44 V) and its wells on vtune, so its C-V transition sat near the top of the window. In band 9 at typical the gain ran from about -30 to -300 MHz/V between 0.3 and 0.85 V, a 6:1 spread between the window taps, and the loop bandwidth followed it.

The gates are now AC-coupled to the tank through cap_cmim and biased through 10 kohm rppd. A single section of 44 um with its gates at 0.2 V put the peak gain in the middle of the window, but the gain of one section is bell-shaped in vtune (it peaks where vtune is about 0.38 V above the gate bias, and falls by about 30 % at 0.23 V from the peak), so the taps read -179 and -209 MHz/V against -259 at mid-window. Two sections with staggered gate biases flatten it. Section a has its gates at vss, which puts its peak just above the lower tap, and section b has its gates near half of vdd from an rppd divider, which puts its peak above the upper tap.

| Attempt | Section a | Section b | Worst tap spread at typical, slow, fast |
|---|---|---|---|
| 1 | 44 um at 0.2 V, no second section | | -31 % at typical |
| 2 | 34 um at vss | 34 um at 0.575 V | -15.3, -18.9, -6.6 % |
| 3 | 40 um at vss | 34 um at 0.625 V | -9.7, -6.0, +20.9 % |
| 4 | 44 um at vss | 38 um at 0.59 V | -10.5, -9.2, +11.3 % |
| 5 (committed) | 35 um at vss | 31 um at 0.6 V | -8.5, -15.4, +16.3 % |

Attempts 1 to 4 ran band 9 at trim code 16 with an earlier bank (near 6.3 GHz). Attempt 5 is attempt 4 scaled for about 210 MHz/V at 6.4 GHz, measured by the bands bench in the band that holds 6.4 GHz at the trimmed code (code 24 at slow). Its mid-window gain is -201.6, -208.1 and -184.2 MHz/V at typical, slow and fast.

The spread misses 15 % at slow and fast, and the mid-window gain misses ±5 % over the corners. The lower tap is the cause. Section a's bias is fixed at vss, so its peak moves only with the threshold (about 40 mV lower at fast than at slow), while the taps move the other way with the supply (0.3325 V at slow, 0.3675 V at fast). At fast the lower tap sits on section a's peak, at slow on its flank. Moving section b or the weights only trades slow against fast. The lower tap's spread differs by 12 to 32 % between slow and fast over the attempts, and it is smallest where section a is weakest, which leaves the lower tap short at typical. A gate bias for section a that follows both the supply and the PMOS threshold, below vss, or a varactor device with a threshold near 0.25 V, would remove it. Neither is available with the kit's low-voltage PMOS and no negative supply.

The figures come from runs of fabclk.oscillator with the candidate core netlists (attempts 1 to 4) and from `python3 -m fabclk.bands --corner CORNER` (attempt 5), all schematic.

## Section b bias after the bank repair

CI read a spread of 8.1 to 16.5 % over the corners, 16.5 % at fast. The divider's two legs were then equal, so section b sat at 0.500 vdd, not the 0.49 vdd that the netlist comment gave. Lowering the bias lowers the fast spread and raises the slow one, and no bias meets 15 % at both.

| Section b bias (vdd) | typical | slow | fast |
|---|---|---|---|
| 0.500 (previous revision, CI) | | | 16.5 % |
| 0.480 | 10.8 % | 18.3 % (band 7) | 7.0 % |
| 0.485 | | 17.3 % (band 7) | |
| 0.490 | | 16.3 % (band 7) | 12.1 % |
| 0.4965 (committed) | 8.4 % | 15.1 % (band 7) | 15.4 % |
| 0.490, section a 33 um | | 18.0 % (band 7) | 9.6 % (band 9) |
| 0.480, section a 40 um | 17.5 % (band 7) | 14.9 % (band 6) | 15.4 % |

The lower tap sets the spread at both slow and fast, as before (slow -15.1 %, fast +15.4 % at 0.4965 vdd, with the upper tap within 7 %). The committed bias puts the two on equal terms. Widening section a together with a lower bias does not help, because it raises typical (band 7 at 17.5 %) and moves the band that holds 6.4 GHz. The row stays unmet by 0.4 % until section a's bias can follow the PMOS threshold.

| Bands bench at 0.4965 vdd | typical | slow | fast |
|---|---|---|---|
| trim code | 17 | 24 | 16 |
| band holding 6.4 GHz nearest mid-window | 8 | 7 | 8 |
| Kvco at the lower tap, mid-window, upper tap (MHz/V) | -196.3, -204.1, -187.0 | -175.4, -206.6, -193.0 | -214.7, -186.0, -187.2 |
| kvco_tap_spread_pct | 8.38 | 15.14 | 15.41 |
| overlap_window_min_pct | 49.2 | 38.1 | 57.5 |
| ripple_2f_mv | 2.04 | 2.02 | 1.56 |
| cover_low_ghz, cover_high_ghz | 6.089, 6.810 | 6.002, 6.792 | 6.144, 6.779 |

These figures come from `signoff sim signoff/pll.toml bands --corner C`, one corner a process, schematic. Every row but the first ran with the bank's bottom plates on rhigh (doc/notes/vco-bank-bottom-plates.md), which moved the fast spread at 0.480 vdd from 6.4 to 7.0 %.
