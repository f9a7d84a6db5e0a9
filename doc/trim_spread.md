# Oscillator trim spread

## Design

The symmetry trim holds the tank common mode at half the tail-node voltage. The NMOS side of the core is a main pair of 26 um and five binary segments of 1.05, 2.1, 4.2, 8.4 and 16.8 um (all at 0.26 um length), each switched at its common source by trim4 to trim0. The preset code 16 switches in the largest segment only, and the main pair is sized so that code 16 is balanced at typical. A higher code adds NMOS width and lowers the common mode.

The balance error is the mean of (tankp + tankn)/2 minus half the mean tail-node voltage, taken over the last 3 ns of a 22 ns free-running run at band 9 and vtune 0.6 V. This is the value that vcm and vhalf settle to, less the intended offset of vhalf. The comparator, its offset and the trim search are not part of these runs.

## Runs

The runs are made by `python3 -m scripts.trim_spread --codes` and written to build/trim/spread.csv, one row a run. The mismatch samples are named CORNER_seedN (for example slow_seed4) and use the kit's mos_tt_mismatch, mos_ss_mismatch and mos_ff_mismatch libraries with `.option seed=N` for N = 1 to 10. The kit draws its MOS mismatch with agauss, and a check with two identical diode-connected devices confirmed that seeds 1 and 2 give different values and that seed 1 repeats exactly. The code steps are named CORNER_codeN and are run without mismatch. Every run is schematic, with the tank loaded by div_cml2 and cml2cmos.

## Results

Balance error at the preset code 16, in mV:

| Corner | Nominal | Lowest sample | Highest sample | Mean of samples |
|---|---|---|---|---|
| typical | -0.20 | -1.79 (seed 10) | 1.12 (seed 8) | 0.15 |
| slow | 8.45 | 6.96 (seed 10) | 9.66 (seed 8) | 8.71 |
| fast | -1.09 | -2.80 (seed 10) | 0.20 (seed 8) | -0.76 |

The untrimmed spread over the 30 samples runs from -2.80 to 9.66 mV, which is 12.5 mV. The corners set most of it, because the NMOS and PMOS pairs move nearly together over process and the devices are wide enough that the mismatch of one sample moves the balance by about 1 mV.

## Segment sizing

The trim range must cover the spread plus 50 %, so the error at code 16 must be correctable from -5.9 to 12.8 mV. The table gives the error at the end codes and the largest step between adjacent codes at each corner.

| Corner | Code 0 (mV) | Code 16 (mV) | Code 31 (mV) | Reduction by codes 17-31 (mV) | Increase by codes 0-15 (mV) | Largest step (mV) |
|---|---|---|---|---|---|---|
| typical | 19.86 | -0.20 | -10.42 | 10.22 | 20.06 | 1.69 |
| slow | 35.40 | 8.45 | -5.82 | 14.27 | 26.95 | 2.23 |
| fast | 14.85 | -1.09 | -9.26 | 8.17 | 15.94 | 1.35 |

Every sample can therefore be nulled with the 50 % margin. The tightest case is the highest slow sample (9.66 mV, 12.8 mV with the margin) against the 14.3 mV that codes 17 to 31 give at slow. The largest step is at the 0 to 1 transition, as expected for binary width segments, and stays under the 8 mV limit at every corner. Near the preset code a step is about 0.9 mV.

## Sense offset

The trim search is taken to keep a bit while the comparator reports vcm above vhalf, so that it ends on the highest code whose error is still positive. vhalf is therefore placed half a step (0.4 mV at code 16) below half the tail voltage, by making the upper divider leg 0.17 % longer than the lower one. The residual after the search is then centred on zero. If the search ends on the lowest code with a negative error instead, the offset must change sign.

## Caveats

The mismatch runs draw MOS mismatch only, so the rppd mismatch of the sense resistors is not in these runs. If the kit's 1.5 % sheet mismatch (smm_rsh) is taken for 1 um² and scaled with the square root of the area, each 0.5 um by 192 um divider leg varies by about 0.15 %, which moves vhalf by about 0.5 mV (one sigma). The balance also depends on the band (+0.2 mV at band 0 and -0.6 mV at band 15 at typical), and the trim search runs at the preset band. Trimming also moves the frequency, by 18 MHz from code 0 to code 31 at typical and 39 MHz at slow, which is up to one band step.

## Resize for the crossings

The segments above were sized at the three corners. At the slow and cold crossing the range fell short, so the main pair is now 23 um and the segments 1.25, 2.5, 5, 10 and 20 um, with the same width at code 16. The tables above keep the earlier sizes. doc/crossings.md gives the crossing runs and the new range at typical.
