# Fabric-clock PLL on IHP SG13G2

This IP is the fabric clock of a network-switch die. It is an integer-N charge-pump PLL on IHP SG13G2 at 1.2 V that locks a 6.4 GHz complementary LC oscillator to a 200 MHz reference (N = 32) and drives 3.2 GHz and 1.6 GHz fabric clocks. Every analog block is a hand-written SPICE subcircuit on the PDK's devices, simulated in ngspice 45. The oscillator's NMOS and PMOS transconductances are held equal by a symmetry trim that nulls the tank common mode against half the tail-node voltage, which cuts flicker up-conversion.

```
 ref_in - refbuf -+-> pfd - up/dn -> cp -> lpf - vtune -> vco (core, bank, coil) -> div_cml2 -> cml2cmos -+-> div16 - fb -> pfd
                  |     +-> lock_sense -> logic    +-> window comparators (on vctrl) -> logic           +-> outbuf -> clk3g2, clk1g6
                  +- tspc /2 -> clk_logic          trim_sense -> comparator -> logic                     +- fb - tspc /2 -> tap100m -> logic
                  logic - band[3:0], trim[4:0], hold, en, pump_en -> analog, each through a kit buffer cell
```

## Results

Every figure below is from a schematic simulation (no layout exists yet). The sign-off figures come from `signoff run signoff/pll.toml`; the block figures come from the block testbenches in benches/blocks/, run with `python3 -m fabclk.run DECK --corner CORNER`.

| Row | Limit | Figure | Corner | Made by |
|---|---|---|---|---|
| lock_typical | at most 30 ps | 5.0 ps | typical | signoff run, loop bench, schematic |
| lock_corners | at most 30 ps | 5.0 ps, 15.3 ps, 13.9 ps | typical, slow, fast | signoff run, loop bench, schematic |
| lock_sense_lag | phase_ok 0 | 0 at every corner | typical, slow, fast | signoff run, lock_sense bench, schematic |
| lock_sense_lead | phase_ok 0 | 0 at every corner | typical, slow, fast | signoff run, lock_sense bench, schematic |
| lock_sense_aligned | phase_ok 1 | 1 at every corner | typical, slow, fast | signoff run, lock_sense bench, schematic |
| vtune_window | at least 0.4 V | 0.427 V (0.472 V at fast) | slow | signoff run, lpf bench, schematic |
| every other row | | not built yet | | listed in signoff/pending |

The last four rows are the project's own. They keep two cases of the second design review: the lock detector must see a feedback edge that is 1 ns early as well as one 1 ns late, and the vtune window must be wider than a band step at the lowest permitted oscillator gain.

| Loop bench figure | typical | slow | fast |
|---|---|---|---|
| preset band | 9 | 8 | 9 |
| vpreset for 6.4 GHz (V) | 0.6564 | 0.6631 | 0.6400 |
| frequency error of the free run at vpreset (ppm) | -8.9 | +9.5 | -172.9 |
| first error after release (ps) | -99.7 | -100.1 | -97.0 |
| phase_error_ps, last 20 reference cycles | 5.0 | 15.3 | 13.9 |
| vtune at the end (V) | 0.639 | 0.662 | 0.614 |

These figures come from one `signoff run signoff/pll.toml` in a clean clone (.ci/run), on the schematic. The oscillator frequency at a given vtune in the whole deck differs from the oscillator testbench by 15 to 45 MHz, because the bias, the supply network and the divider load are real there, so the presets come from the deck's own free runs.

The analog blocks draw about 7.3 mW at typical when the powers printed by their own testbenches are added (oscillator 1.83, CML divider 1.76, converter 0.95, div16 0.32, output buffer 1.35, pump 0.45, bias 0.24, pfd, lock sense, comparators, reference buffer and filter 0.37). That sum is a schematic estimate; the power_analog row waits for the lockstep bench, which measures the whole IP in lock.

Rows of the specification that are not met or not built yet are listed in signoff/pending, which CI prints.

## Running it

The project needs the `signoff` command (the sign-off tool installed on the machine), ngspice 45 and the IHP SG13G2 PDK under `$PDK_ROOT` (default /opt/pdk). On a fresh machine:

```
bash .ci/run                       # installs the Debian packages, runs the tests, then the whole sign-off
```

or step by step:

```
apt-get install -y make python3 python3-numpy python3-scipy python3-pytest python3-matplotlib
make test                          # unit tests of the measurement code
signoff run signoff/pll.toml       # every check, at every corner
```

The last line of `signoff run` is the verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

Other make targets run one thing while designing: `make loop CORNER=typical` (the settling run outside signoff), `make signoff-loop CORNER=typical` (the loop bench through signoff at one corner), `make tables` (gm/ID and delay tables), `make tuning CORNER=typical` (tuning curves) and `make trim-spread` (the untrimmed trim spread).

## Blocks

| Block | Circuit | Figures at typical (schematic) | Testbench |
|---|---|---|---|
| bias | beta multiplier with start-up; Banba bandgap (npn13G2, 1:8) whose current, set by rppd 1 um wide like R1, feeds the pump and the oscillator tail | ib_vco 99.8 uA, ib_cp 25.0 uA, ib_cml 100 uA, ib_cmp 30.2 uA; Icp times R 2.500 V, within -0.5 % and +0.6 % at slow and fast and -1.8 % to +1.4 % at the crossings; 0.24 mW | benches/blocks/bias_tb.sp |
| vco_core | complementary cross-coupled pairs (PMOS 112/0.13 um, NMOS 26/0.26 um plus five binary trim segments), 15:1 PMOS mirror tail, inversion-mode PMOS varactor in two AC-coupled sections (35 and 31 um a side, gates at vss and at 0.49 vdd), 3.75 pF RF bypass on vtune | band 9 reaches 6.4 GHz at vtune 0.53 V; Kvco -202 MHz/V at mid-window, within 8.5 % of it at the taps (15.4 % at slow, 16.3 % at fast); 2f ripple on vtune 2.3 mV peak to peak; 1.56 Vpp differential swing, tail 0.87 V, start-up gain 2.6 (2.0 at slow); 1.9 mW | benches/blocks/vco_tb.sp, vco_startup_tb.sp, fabclk/bands.py |
| cap_bank | 4-bit binary cap_cmim bank, 29 fF a side per unit, series NMOS switch with pull-downs, 89 fF fixed | coverage 6.12-6.85 GHz, steps up to 48 MHz (54 MHz at slow), overlap at least 53 % over 0.3-0.85 V and 38 % inside the window at every corner; unit Q 43-46 (30 at slow) | benches/blocks/vco_bank_tb.sp, fabclk/bands.py |
| coil | differential pi model, 1.0 nH, Q 11 at 6.4 GHz, 30 fF to substrate a side | | |
| trim_sense | 200 kohm rppd legs and 20 fF on vcm; 100 kohm divider from the tail, offset by half a trim step | ripple on vcm 0.3 mV peak to peak; step 0.9 mV near the preset code, at most 2.2 mV | benches/blocks/vco_tb.sp, scripts/trim_spread.py |
| comparator | rail-to-rail preamplifier (NMOS and PMOS pairs, folded) into a StrongARM latch and a NOR hold latch | resolves 2 mV at common modes 0.35, 0.5 and 0.8 V at every corner; offset 3 sigma about 6.5 mV at 0.5 V and 8.6 mV at 0.8 V (10 mismatch seeds); 52 uW | benches/blocks/comparator_tb.sp |
| refbuf | four tapered inverters | 46 ps edges (20-80 %) into 45 fF from a square or sine input; 28 uW | benches/blocks/refbuf_tb.sp |
| pfd | two transistor-level fast-reset flip-flops, NAND and reset delay, aligned complementary outputs | UP and DN overlap 183 ps (253 ps slow, 131 ps fast); dead-zone gain 1.02-1.04 over -200 to +200 ps, 1.10 within 25 ps of zero; 87 uW | benches/blocks/pfd_tb.sp |
| lock_sense | samples UP or DN after the reference edge and again after the feedback edge, each through a delay line; phase_ok only when both samples are low | phase_ok low for a feedback edge 1 ns late and 1 ns early and high when aligned, at every corner; thresholds +103 and -135 ps; 81 uW | benches/blocks/lock_sense_tb.sp |
| cp | cascoded current-steering pump, 200 uA, dummy branch held at vctrl by a complementary unity-gain buffer; en low steers both currents to the dummy | UP and DN mismatch +0.05 % at 0.6 V (random 0.75 % sigma); zero-charge skew -8 ps with the real pfd; 0.45 mW | benches/blocks/cp_tb.sp, cp_mismatch_tb.sp, pump_offset_tb.sp |
| lpf | R1 12.5 kohm rppd, C1 24 pF and C2 1 pF cap_cmim, R3 0.95 kohm rppd into the oscillator's RF bypass for the third pole, transmission-gate hold switch, rppd window taps | zero 530 kHz, third pole 41.9 MHz with the switched-off core as load; taps 0.350 and 0.800 V | benches/blocks/lpf_tb.sp |
| div_cml2 | CML divide-by-2, AC-coupled clock pairs, rppd loads | divides 5.5-11 GHz (to 9 GHz at slow); 12.4 fF on each tank side; 1.76 mW | benches/blocks/div_cml2_tb.sp |
| cml2cmos | NMOS pair with PMOS mirror load, AC-coupled self-biased inverter | duty 50.8 %; chain works to 7.5 GHz at slow | benches/blocks/div_cml2_tb.sp |
| tspc_div2 | 9-transistor TSPC flip-flop with output buffers | divides to 6.0 GHz (4.5 GHz at slow); 0.23 mW at 3.2 GHz | benches/blocks/tspc_tb.sp, div16_tb.sp |
| outbuf | 3.2 GHz driver, clocked-inverter master-slave divide-by-2, drivers into sg13g2_buf_8 and 50 fF | edges 24/23 ps (3.2 GHz) and 27/26 ps (1.6 GHz); clk1g6 duty 51.7 %; 1.35 mW | benches/blocks/outbuf_tb.sp |

The levels above the leaves are blocks/vco.sp (core, bank, coil and sense), blocks/div16.sp (four TSPC stages) and blocks/pll.sp (the whole IP with its kit buffer cells, wire loads and decoupling). The pll level wires the pfd's up to the pump's dn, because the varactor's gain is negative, and it puts the window comparators on vctrl, which equals vtune at DC, so that their kickback and input capacitance stay off the varactor.

Block figures come from single runs of each testbench at typical with `python3 -m fabclk.run`; the corner figures quoted were run the same way at slow and fast. The untrimmed trim spread (doc/trim_spread.md) runs from -2.8 to +9.7 mV over the three corners and ten mismatch samples.

## Loop bench

The loop bench (`python3 -m fabclk.loop`, bench loop in signoff/pll.toml) runs the corner's whole transistor deck: every leaf block, the kit buffer cells on every logic input and output, estimated wire loads, and the supply through 0.3 ohm and 0.5 nH. Band and trim sit at the corner's preset codes (band 9 at typical and fast, band 8 at slow, trim 16). The bench first solves the bias operating point alone and hands it to the whole deck as .nodeset hints. It then runs the deck free for 30 ns with the hold switch closed to vpreset and the pump off, and repeats that run with a corrected vpreset, at most twice, until the oscillator is within 300 ppm of 6.4 GHz. From the last free run it places the reference edge so that the feedback edge starts 100 ps ahead of it, opens the hold and enables the pump 31.25 ns in, and runs 230 ns more. It prints phase_error_ps, the largest magnitude of the feedback-minus-reference edge time at the PFD inputs over the last 20 reference cycles, and exits non-zero when a simulation fails or a waveform is missing or garbled.

The step starts with the feedback edge ahead because the loop's undershoot, about a third of the step, then moves away from the static offset instead of adding to it. With the reference leading, the error needs about 400 ns to come inside 30 ps at typical and was still at 36.5 ps at slow after 450 ns (doc/notes/loop-settling-time.md), and that run does not fit CI's time on the stock ngspice. It stays on the pending list.

![Loop settling at typical](doc/plots/lock_typical.png)

![Tuning curves at typical](doc/plots/tuning_typical.png)

The lock plot is drawn by `python3 -m scripts.plot_lock RUN_DIR PNG` from the typical run folder of the sign-off run above; the tuning curves come from `make tuning CORNER=typical` (scripts/tuning_curves.py), both schematic.

## CPU time

The settling run is the longest run of the project. The figures below are ngspice's own transient analysis times, one ngspice thread a run, with the corners running side by side.

| Run | Time steps | ngspice | CPU (s) | ms a step |
|---|---|---|---|---|
| settling run at typical, 230 ns after release (signoff run in a clean clone) | 84,234 | session build | 880 | 10.4 |
| settling run at slow, the same run | 84,240 | session build | 772 | 9.2 |
| settling run at fast, the same run | 84,234 | session build | 730 | 8.7 |
| one 30 ns free run at typical (`python3 -m fabclk.loop`) | 9,682 | session build | 89 | 9.2 |
| the same free run | 9,682 | stock build, as in CI | 406 | 42 |
| settling run at typical, 230 ns after release (`FARM_NGSPICE=0 python3 -m fabclk.loop --corner typical`), free run included in the total | 84,234 | stock build, as in CI | 3,262 (3,653 in all) | 38.7 |
| settling run at typical, 700 ns after release, before the offset fixes (`signoff sim`) | 238,990 | session build | 1,828 | 7.6 |

The IP holds about 565 transistors, of which lock_sense (120), the three comparators (99) and the kit buffer cells on the logic ports (72) are half. Its cost per step is set by the PSP model evaluations, and the 50 steps a cycle of the 6.4 GHz oscillator set the step count.

On the stock ngspice that CI runs, one corner's settling run takes more than 30 minutes: 3,653 s (61 minutes) at typical, with the same phase_error_ps of 5.0 ps as the session build. The three corners run side by side, so CI spends a little over an hour in the sign-off, against the 30 minutes it aims at. The sign-off's own wall time in a clean clone was 1,067 s with the session build; .ci/run prints its wall time on every run.

## Design records

doc/design_review.rst holds the review of the architecture, with the test or run that covers each finding. doc/notes/ holds a short note on every design failure met so far, with its cause and fix. doc/trim_spread.md records the untrimmed trim spread and the segment sizing drawn from it. The gm/ID and delay tables are generated into build/tables by scripts/gmid_tables.py.
