# Fabric-clock PLL on IHP SG13G2

This IP is the fabric clock of a network-switch die. It is an integer-N charge-pump PLL on IHP SG13G2 at 1.2 V that locks a 6.4 GHz complementary LC oscillator to a 200 MHz reference (N = 32) and drives 3.2 GHz and 1.6 GHz fabric clocks. Every analog block is a hand-written SPICE subcircuit on the PDK's devices, simulated in ngspice 45. The oscillator's NMOS and PMOS transconductances are held equal by a symmetry trim that nulls the tank common mode against half the tail-node voltage, which cuts flicker up-conversion.

```
 ref_in - refbuf -+-> pfd - up/dn -> cp -> lpf - vtune -> vco (core, bank, coil) -> div_cml2 -> cml2cmos -+-> div16 - fb -> pfd
                  |     +-> lock_sense -> logic    +-> window comparators (on vctrl) -> logic           +-> outbuf -> clk3g2, clk1g6
                  +- tspc /2 -> clk_logic          trim_sense -> comparator -> logic                     +- fb - tspc /2 -> tap100m -> logic
                  logic - band[3:0], trim[4:0], hold, en, pump_en, bias_settle -> analog, each through a kit buffer cell
```

## Results

Every figure below was read from the clean-clone run of `bash .ci/run` at 2a3e6d9 (SIGNOFF OPEN on pll, SIGNOFF PASS on vco). signoff simulated the oscillator core and bank extracted from their layout (capacitance only, section Layout) and every other block, the tail filter included, as its schematic. Jitter and phase-noise figures are estimates from simulated sensitivities and device noise. The loop rows come from the settling run with a behavioural oscillator and dividers fitted to the extracted oscillator at the corner, and the lockstep rows from ten reference cycles on transistors alone in the trimmed mode (sections Loop bench and Lockstep bench). doc/datasheet.md, generated from the same run, gives every row with its margin, and doc/two_mode.md sets the trimmed and fallback modes side by side. Rows not met stand in signoff/pending with their reason.

| Row | Limit | typical | slow | fast | Bench, source | Status |
|---|---|---|---|---|---|---|
| band_cover_low | at most 6.25 GHz | 6.126 | 6.041 | 6.179 | bands, extracted | met |
| band_cover_high | at least 6.55 GHz | 6.707 | 6.680 | 6.695 | bands, extracted | met |
| band_overlap | at least 30 % | 56.1 | 48.5 | 64.2 | bands, extracted | met |
| band_overlap_window (own) | at least 30 % | 44.3 | 31.0 | 56.1 | bands, extracted | met |
| kvco_tap_spread (own) | at most 15 % | 6.7 | 13.7 | 11.1 | bands, extracted | met |
| vtune_ripple_2f (own) | at most 5 mV | 2.24 | 2.34 | 2.44 | bands, extracted | met |
| bandwidth | 3 to 5 MHz | 3.29 | 3.12 | 3.50 | model on measured blocks, extracted oscillator | met |
| phase_margin | at least 55 deg | 60.0 | 58.7 | 60.5 | model on measured blocks, extracted oscillator | met |
| bandwidth_at_taps_min / max (own) | 3 to 5 MHz | 3.09 / 3.19 | 3.07 / 3.20 | 3.11 / 3.29 | model on measured blocks, extracted oscillator | met |
| phase_margin_at_taps (own) | at least 55 deg | 60.1 | 58.5 | 60.6 | model on measured blocks, extracted oscillator | met |
| jitter_trimmed | at most 1.5 ps | 0.562 | 0.637 | 0.520 | model, estimate | met |
| jitter_fallback | at most 2 ps | 0.556 | 0.638 | 0.524 | model, estimate | met |
| reference_spur | at most -45 dBc | -80.8 | -80.2 | -86.2 | pump, extracted oscillator | met |
| static_phase_error | at most 30 ps, ten samples | 11.7 | 23.0 | 13.0 | pump, extracted oscillator (worst sample) | met |
| trim_common_mode | at most 20 mV, ten samples | 5.5 | 3.1 | 4.0 | trim (logic through d_cosim), extracted oscillator (worst sample) | met |
| lock_typical | at most 30 ps | 1.02 | | | loop, behavioural oscillator and dividers fitted to the extracted oscillator | met |
| lock_corners | at most 30 ps | 1.02 | 1.58 | 7.79 | loop, as above | met |
| lock_drift (own) | at most 2 ps | 0.50 | 0.40 | 1.51 | loop, as above | met |
| model_agreement | at most 20 % | 13.1 | 13.8 | 24.2 | model against the loop's settling run | unmet at fast |
| deterministic_jitter | at most 1 ps | 0.062 | 0.254 | 0.166 | lockstep, extracted oscillator | met |
| power_analog | at most 33 mW | 8.07 | | | lockstep, extracted oscillator | met (judged at typical) |
| lock_count_sign | 0 failures | 0 | 0 | 0 | lockstep, extracted oscillator | met |
| quiet_supply_ripple (own) | at most 0.464 mV | 0.101 | 0.026 | 0.026 | lockstep, extracted oscillator | met |
| lockstep_start_phase (own) | at most 0.5 ps | 0.242 | 0.016 | 0.068 | lockstep, extracted oscillator | met |
| lockstep_start_slope (own) | at most 20 ppm | 0.95 | 0.03 | 0.59 | lockstep, extracted oscillator | met |
| logic_bench | 0 failures | 0 | | | logic (Verilator around the model) | met |
| logic_reset | 0 unknowns | 0 | | | logic (Icarus) | met |
| lock_sense_lag, lock_sense_lead, lock_sense_aligned (own) | 0, 0, 1 | met | met | met | lock_sense deck, schematic | met |
| vtune_window (own) | at least 0.4 V | 0.450 | 0.428 | 0.473 | lpf deck, extracted oscillator as the filter's load | met |
| flow_violations | 0 | 0 | | | flow, routed logic | met |
| flow_setup_slack / flow_hold_slack | at least 0 ns, worse of slow and fast | +0.101 / +0.114 | | | flow, routed logic | met |
| power_logic | at most 3 mW | 2.22 | | | flow, typical Liberty with the logic bench's activity in LOCKED | met |
| lock_time_trimmed / fallback (stretch) | at most 8 us | 23.2 / 22.4 | 23.5 / 22.7 | 23.0 / 22.2 | model | missed, gates nothing |
| phase_noise_trim_gain (stretch) | at least 2 dB | 0.07 | 0.08 | not measured | phase_noise, estimate | not measured (fast run killed for memory), gates nothing |
| core_cover_margin (vco) | at least 0 MHz | 96.4 | 165.2 | 41.8 | core, extracted | met |

jitter_trimmed is met at every corner since the tail mirror's gate sits behind the tail filter, which cuts the bias block's noise that the mirror had copied fifteen times onto the oscillator's tail (design note "Integrated jitter: the bias block's noise on the oscillator tail", attempt 2). The pump is now the largest share at typical and slow. model_agreement misses at fast, where the fast preset band 9 now puts the lock point at 0.295 V, below the window's lower tap, and the settling run responds as if the pump current were about 0.8 of its dc value. It stands in signoff/pending with three recorded attempts. The phase_noise bench's bias-point run at fast was killed by the out-of-memory killer in this run, so row phase_noise_trim_gain, a stretch row, reads no figure there (datasheet) while the bench's own logs give 0.07 and 0.08 dB at typical and slow.

The own rows hold the design-review cases: lock_drift holds the settling run to a settled error, the three lock_sense rows keep the lock detector's lead and lag cases, vtune_window keeps the window wider than a band step, and the rows at the taps hold bandwidth and margin wherever in the window the loop locks.

## Running it

The project needs the `signoff` command (the sign-off tool installed on the machine), ngspice 45 and the IHP SG13G2 PDK under `$PDK_ROOT` (default /opt/pdk). On a fresh machine:

```
bash .ci/run                       # installs the Debian packages, runs the tests, then the whole sign-off
```

or step by step:

```
apt-get install -y make python3 python3-numpy python3-scipy python3-pytest python3-matplotlib
make build                         # the logic's co-simulation library and harness, and the layout (build/gds)
make test                          # unit tests of the measurement code
signoff run signoff/vco.toml       # the drawn core and bank: drc, lvs, extraction, their row and the layout fault
signoff run signoff/pll.toml       # every check, at every corner, on the extracted core and bank
```

`make layout` needs the Python that holds KLayout's module (`PYTHON_EXE`, default /opt/eda/bin/python3), and installs gdstk 1.0.2 from PyPI into build/venv on its first run.

The last line of `signoff run` is the verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

Other make targets run one thing while designing: `make loop CORNER=typical` (the settling run outside signoff), `make signoff-loop CORNER=typical` (the loop bench through signoff at one corner), `make tables` (gm/ID and delay tables), `make tuning CORNER=typical` (tuning curves), `make trim-spread` (the untrimmed trim spread) `make extraction-effect` (doc/extraction.md, the core bench on the schematic and on the extracted cells at every corner) and `make datasheet` (doc/datasheet.md from the reports of the last `signoff run` in build/signoff).

## Blocks

| Block | Circuit | Figures at typical (schematic unless marked) | Testbench |
|---|---|---|---|
| bias | beta multiplier with start-up; Banba bandgap (npn13G2, 1:8) whose current, set by rppd 1 um wide like R1, feeds the pump and the oscillator tail | ib_vco 99.8 uA, ib_cp 25.0 uA, ib_cml 100 uA, ib_cmp 30.2 uA; Icp times R 2.500 V, within -0.5 % and +0.6 % at slow and fast and -1.8 % to +1.4 % at the crossings; 0.24 mW | benches/blocks/bias_tb.sp |
| vco_core | complementary cross-coupled pairs (PMOS 112/0.13 um, NMOS 26/0.26 um plus five binary trim segments), 15:1 PMOS mirror tail, inversion-mode PMOS varactor in two AC-coupled sections (35 and 31 um a side, gates at vss and at about half the supply from an rppd leg with a PMOS diode that follows the threshold), 3.75 pF RF bypass on vtune | extracted: band 8 reaches 6.4 GHz at vtune 0.45 V (model bench); Kvco -168 MHz/V at mid-window, within 6.8 % of it at the taps (13.7 % at slow, 10.9 % at fast, bands bench at 854b3aa); 2f ripple on vtune 2.3 mV peak to peak; start-up gain 2.0 at slow (doc/extraction.md). Schematic: 1.56 Vpp differential swing, tail 0.87 V; 1.9 mW | benches/blocks/vco_tb.sp, vco_startup_tb.sp, fabclk/bands.py |
| cap_bank | 4-bit binary cap_cmim bank, 29 fF a side per unit, series NMOS switch with pull-downs, 40 kohm rhigh from every bottom plate to vss, 38 fF fixed | extracted: coverage 6.13-6.71 GHz, steps up to 40 MHz (46 MHz at slow), overlap at least 49 % over 0.3-0.85 V and 32 % inside the window at every corner (bands bench). Schematic, before the fixed capacitor was cut: Q with every bit on 102 (68 at slow), with every bit off 384 (345 at fast) | benches/blocks/vco_bank_tb.sp, fabclk/bands.py |
| coil | differential pi model, 1.0 nH, Q 11 at 6.4 GHz, 30 fF to substrate a side | | |
| tail_filter | 100 kohm rppd from the tail mirror's diode to the tail's gate, 15 pF cap_cmim to vdd, and a PMOS bypass (20/0.13 um, well on the diode's gate) with a half-width dummy, driven through a kit inverter by bias_settle; a cell beside the core, not drawn yet | corner 97 kHz with the tail's gate (79 kHz at slow, 119 kHz at fast); under the bypass the gate settles within 0.1 mV in 194 ns from en (273 ns at slow_cold), and the bypass opening moves the tail by at most 0.08 % (fast_hot) | benches/blocks/tail_filter_tb.sp |
| trim_sense | 26 kohm rppd legs 1.8 um wide and 20 fF on vcm; 26 kohm divider 1.4 um wide from the tail, offset by half a trim step | time constant 1.8 ns under the trim comparator's inputs (2.1 ns at slow), ripple on vcm 0.12 mV peak to peak (note "Trim search: slow sense filter under the comparator's load"); step 0.9 mV near the preset code, at most 2.2 mV | benches/blocks/vco_tb.sp, scripts/trim_spread.py |
| comparator | rail-to-rail preamplifier (NMOS and PMOS pairs, folded) into a StrongARM latch and a NOR hold latch | resolves 2 mV at common modes 0.35, 0.5 and 0.8 V at every corner; offset 3 sigma about 6.5 mV at 0.5 V and 8.6 mV at 0.8 V (10 mismatch seeds); 52 uW | benches/blocks/comparator_tb.sp |
| refbuf | four tapered inverters | 42 ps edges (20-80 %) from a square or sine input into the pfd, lock sense, wire and the logic clock's kit buffer (59 ps at slow); consecutive edges within 0.1 ps; 26 uW | benches/blocks/refbuf_tb.sp |
| pfd | two transistor-level fast-reset flip-flops, NAND and reset delay, aligned complementary outputs | UP and DN overlap 183 ps (253 ps slow, 131 ps fast); dead-zone gain 1.02-1.04 over -200 to +200 ps, 1.10 within 25 ps of zero; 87 uW | benches/blocks/pfd_tb.sp |
| lock_sense | samples UP or DN after the reference edge and again after the feedback edge, each through a delay line; phase_ok only when both samples are low | phase_ok low for a feedback edge 1 ns late and 1 ns early and high when aligned, at every corner; thresholds +103 and -135 ps; 81 uW | benches/blocks/lock_sense_tb.sp |
| cp | cascoded current-steering pump, 600 uA from 24:1 mirrors of the bias's 25 uA, dummy branch held at vctrl by a complementary unity-gain buffer with a 3 pF load, mirror-image switch drivers with 10 um of gate on every input; en low steers both currents to the dummy | UP and DN mismatch +0.05 % at 0.6 V (+2.0 % at 0.3 V and -1.0 % at 0.85 V at slow), random 3 sigma 2.05 % over 0.3-0.85 V (1.59 % slow, 2.52 % fast, 30 fixed seeds); open-loop zero-charge skew with the pfd -4.6 ps; 1.02 mW | benches/blocks/cp_tb.sp, cp_mismatch_tb.sp, pump_offset_tb.sp |
| lpf | R1 4.5 kohm rppd, C1 84 pF and C2 1 pF cap_cmim, R3 0.92 kohm rppd into the oscillator's RF bypass for the third pole, transmission-gate hold switch, rppd window taps | zero 417 kHz, second pole 7.5 MHz, third pole 42 MHz with the switched-off core as load; taps 0.350 and 0.800 V; hold settles to 1 mV in 2.4 us from 0.3 V | benches/blocks/lpf_tb.sp |
| div_cml2 | CML divide-by-2, AC-coupled clock pairs, rppd loads | divides 5.5-11 GHz (to 9 GHz at slow); 12.3 fF on each tank side; 1.75 mW | benches/blocks/div_cml2_tb.sp |
| cml2cmos | NMOS pair with PMOS mirror load, AC-coupled self-biased inverter | duty 52.1 %; its output toggles to 10 GHz of tank (7.5 GHz at slow), and the chain delivers both fabric clocks to 8.5 GHz at typical, but at slow with the testbench's ideal 100 uA not even at 6.4 GHz, although it works in the whole deck at slow (doc/notes/div-outbuf-slow-chain.md) | benches/blocks/div_cml2_tb.sp, clock_path_tb.sp |
| tspc_div2 | 9-transistor TSPC flip-flop with output buffers | divides to 6.5 GHz (4.5 GHz at slow, and at fast to 8 GHz, the top of the sweep); 0.17 mW at 3.2 GHz | benches/blocks/tspc_tb.sp, div16_tb.sp |
| outbuf | 3.2 GHz driver, clocked-inverter master-slave divide-by-2, drivers into sg13g2_buf_8 and 50 fF | rise and fall 26/23 ps (3.2 GHz) and 28/28 ps (1.6 GHz), 38/36 and 46/42 ps at slow; clk1g6 duty 51.5 % (47.2 % at slow, 51.2 % at fast); 1.36 mW | benches/blocks/outbuf_tb.sp |
| decoupling | 15 pF cap_cmim behind a 10 ohm rppd | two on each supply domain of the pll level damp its resonance with the leads | benches/blocks/clock_path_tb.sp |

The levels above the leaves are blocks/vco.sp (core, bank, coil and sense), blocks/div16.sp (four TSPC stages) and blocks/pll.sp (the whole IP with its kit buffer cells, wire loads and decoupling). The pll level wires the pfd's up to the pump's dn, because the varactor's gain is negative, and it puts the window comparators on vctrl, which equals vtune at DC, so that their kickback and input capacitance stay off the varactor.

### Supply domains

The pll level draws on two supply domains, each with its own supply and ground pins, and every pin comes through 0.3 ohm and 0.5 nH in the whole-deck benches. The quiet domain (vdd_quiet, vss_quiet) holds the oscillator, the bias, the loop filter, the CML divider, the converter, the output buffer and the kit buffers that drive band, trim, en and hold. Once the loop is locked, all of its currents repeat with clk1g6, so its ripple moves every clk1g6 edge alike. The switching domain (vdd, vss) holds div16, the fb buffer, the tap and logic-clock flops, the reference buffer, the pfd, the lock sense, the pump, the comparators and the kit buffers of pump_en and the logic outputs. The path from the tank to clk1g6 moves by -0.65 ps/mV of its supply (benches/blocks/clock_path_tb.sp), which is why the 100 and 200 MHz switching must stay off it. Each domain carries two decoupling cells (30 pF behind about 5 ohm), which damp its resonance with the leads to an impedance peak of about 9 ohm. The logic-clock flop takes the reference through its own kit buffer, so the pfd's reference edge sees the same load on every cycle (0.1 ps between consecutive edges in benches/blocks/refbuf_tb.sp).

| Port | Direction | Domain | Function |
|---|---|---|---|
| vdd, vss | supply | switching | supply and ground of the dividers, reference side, pump and comparators |
| ref_in | input | switching | 200 MHz reference |
| clk3g2, clk1g6 | output | quiet | fabric clocks, each into an sg13g2_buf_8 and 50 fF |
| vpreset | input | quiet | voltage that the hold switch puts on the filter |
| band3-band0, trim4-trim0, en, hold | input | quiet, through kit buffers | bank and trim codes, enable, filter hold |
| pump_en | input | switching, through a kit buffer | pump enable |
| bias_settle | input | quiet, through a kit buffer | shorts the tail filter's resistor while the bias settles |
| phase_ok, trim_high, vtune_high, vtune_low, tap100m, clk_logic | output | switching, through kit buffers | to the logic |
| vdd_quiet, vss_quiet | supply | quiet | supply and ground of the oscillator and the clock path |

The ports keep the first loop's order, with the quiet pins added at the end.

Block figures come from single runs of each testbench at typical with `python3 -m fabclk.run`; the corner figures quoted were run the same way at slow and fast. The untrimmed trim spread (doc/trim_spread.md) runs from -2.8 to +9.7 mV over the three corners and ten mismatch samples.

## Layout

The oscillator core (vco_core) and the switched bank (cap_bank) are drawn by layout/vco.py, which `make layout` runs on the Python that holds KLayout's module, with gdstk 1.0.2 in build/venv. The devices are the kit's PCells, made through klayout.db and placed flat with gdstk, and the script draws the wiring of these two cells alone. It writes build/gds/vco_core.gds and build/gds/cap_bank.gds, which are never committed. The coil stays a pi model outside the drawn cells and lands on two 20 x 20 um TopMetal2 pads at the core's far edge.

The tank's axis is the cells' axis of symmetry, with tankp on the left and tankn on the right. The core lies above the bank and the two abut on the line where their TopMetal2 tank rails (8 um wide) meet, so no wire joins them at the vco level. In the core, the NMOS and PMOS pairs are split into halves placed A B B A between dummy rows, the trim segments alternate their row order from bit to bit, and every row joins its rail through a short stack just inside the rail. The coupling capacitors of the varactors sit under the rails, the varactor sections are mirrored about the axis, and the tail mirror (three rows of 25 fingers), the decoupling and the RF bypass lie outside the tank's ptap ring. In the bank, the bits are stacked from the rails' ends, largest first, with each bit's units under the rails and its series switch on the axis between them, drawn as two mirrored halves, with the pull-downs and rhigh resistors beside it. The band lines come in on Metal4 from the far edge.

| Cell | Area (um2) | Wiring capacitance (fF) | Added to tankp / tankn (fF) | Checks (signoff/vco.toml) |
|---|---|---|---|---|
| vco_core | 32,229 | 586 | 114.6 / 114.5 | drc (kit's KLayout deck), lvs (Magic and netgen, 41 devices and 13 ports), pex (capacitance only): pass |
| cap_bank | 2,376 | 233 | 13.0 / 14.4 | drc, lvs (29 devices and 7 ports), pex: pass |

The areas and wiring capacitances are signoff's figures (vco_core.area_um2, cap_bank.area_um2 and CELL.wiring_fF). The capacitance added to the tank nodes sums every extracted capacitor on the net in build/extracted (`signoff extract signoff/vco.toml`). The layout fault, bank_switch_half_strapped_as_p (tests/faults/), gives the n half of every series switch the p half's strap pattern, which shorts each bit's plates, and lvs of cap_bank catches it.

![vco_core](doc/plots/vco_core_layout.png)
![cap_bank](doc/plots/cap_bank_layout.png)

The plots come from layout/plot.py (`klayout -zz -r layout/plot.py -rd gds=... -rd png=...`).

### Logic

The logic (rtl/) goes through the kit's stock OpenROAD flow on the ihp-sg13g2 platform by flow/run.sh (`make flow`, bench flow in signoff/pll.toml), timed at the slow and fast corners with a 5 % derate on cells and nets. The routed block has 0 routing violations, +0.101 ns of setup and +0.114 ns of hold slack at the worse corner, 2.22 mW at typical with the activity of the logic bench's run in LOCKED, and 34,071 um2 of standard cells at 42 % utilisation (clean-clone CI run at 2a3e6d9, flow bench). It is not checked by LVS, because the flow's `make lvs` fails as installed, nor by the kit's DRC deck, and the routing violations are the detailed router's own count. doc/logic.md holds the flow's settings and figures.

![Routed logic](doc/plots/pll_logic_layout.png)

The plot comes from `make flow-plot` (layout/plot.py on the flow's final GDS).

### Extraction's effect

The extraction added about 127 fF to each tank node against the schematic's 8 fF of estimated wire, and every band fell by 220 to 470 MHz. The bank's fixed capacitor was cut from 88 to 38 fF across the tank to bring 6.4 GHz back into band 8 at typical (design note "Oscillator bands after extraction: the bank re-centred"). doc/extraction.md, generated by scripts/extraction_effect.py (`make extraction-effect`), holds the core bench's figures on the schematic and on the extracted cells at every corner. On the cells before section b's diode bias (commit dc36055):

| Figure (core bench, trim code 16) | typical | slow | fast |
|---|---|---|---|
| cover margin, extracted (MHz) | 97.5 | 165.5 | 39.5 |
| Kvco at the taps, extracted (MHz/V) | -164 / -156 | -147 / -158 | -175 / -153 |
| Kvco at the taps, schematic (MHz/V) | -212 / -208 | -194 / -213 | -227 / -201 |
| start-up gain, band 8 and band 15, extracted (schematic) | | 2.04 and 1.86 (2.20 and 1.97) | |

The extracted oscillator's gain at the taps is 23 to 26 % below the schematic's at the same band. The lower frequency alone (gain going as the cube of frequency at a fixed varactor slope) explains 11 to 14 % of it; the rest is not traced. The loop's presets (fabclk/loop.py) and the model's preset bands now come from the extracted curves.

## Loop bench

The loop bench (`python3 -m fabclk.loop`, bench loop in signoff/pll.toml) settles the closed loop with the oscillator and the dividers behavioural and every other block as transistors. The specification allows this split because the settling run on the whole transistor deck takes more than 30 minutes a corner (design note "Loop bench: settling run with a behavioural oscillator and dividers"); the lockstep bench holds the ten reference cycles on transistors alone. The pll level of the settling run is written from blocks/pll.sp by fabclk/deck.py, with the oscillator level, div_cml2, cml2cmos, outbuf and div16 replaced by one phase integrator (behavioural/oscillator_feedback.sp). That block integrates f(vtune) / 32 as the phase of fb, drives fb_div through a copy of the last divider flop's output inverter, and loads vtune with the oscillator core switched off (the varactor and its 3.75 pF RF bypass). The bias, refbuf, pfd, lock_sense, cp, lpf, comparators, tap and logic-clock flops, kit buffer cells, estimated wire loads and decoupling are transistors, and every supply and ground pin comes through 0.3 ohm and 0.5 nH. Band and trim sit at the corner's preset codes (band 8 at typical and fast, band 7 at slow, trim 16), driven from sources through 100 ohm. Every transient starts from the bias's own operating point as .nodeset hints, and in the runs below every one converged on KLU, typical included.

The bench runs in four steps at each corner.

1. One transistor run holds two copies of the oscillator level with its dividers, loads, bias and supply leads as at the pll level, at vtune 40 mV either side of the corner's 6.4 GHz point. It fits the straight line f(vtune) and measures the edge of the last divider flop. The centre at each corner is the 6.4 GHz point of the bench's own last fit there (0.5375 V at typical), so one pair serves, and the pair runs once more when 6.4 GHz lies more than 40 mV from the centre. At 854b3aa the centres were stale and every corner ran two pairs, and the second pair at typical is the same deck as the one pair now.
2. A free run of four reference cycles with the hold closed to the fitted vtune of 6.4 GHz and the pump off gives the reference path's delay and the feedback edge.
3. The settling run places the reference 100 ps ahead of the feedback edge, opens the hold and enables the pump 16.25 ns in, and runs 160 reference cycles more, at most 25 ps a step.
4. The model comparison runs the phase-domain model's response to the same step, with the bench's own oscillator gain and lock point and the pump, filter and static offset from its small-signal and pump-pulse runs, and prints step_error_pct (row model_agreement).

| Figure | Meaning |
|---|---|
| phase_error_ps | largest magnitude of the feedback-minus-reference edge time at the pfd inputs over the last 20 reference cycles |
| error_mean_ps | mean of that error over the same 20 cycles, negative when the feedback edge is early |
| drift_ps | mean over the last 10 cycles less the mean over the 10 before |
| lock_drift_ps | magnitude of drift_ps, held by row lock_drift |
| settle_behavioural | 1 when the settling run has the behavioural oscillator and dividers |
| fit_kvco_mhz_per_v, fit_vtune_6g4_v, fit_frequency_at_preset_ghz | the fitted gain, the vtune of 6.4 GHz, and the frequency at the corner's preset vtune |
| fit_outb_edge_ps, fit_fb_div_rise_ps, fit_fb_div_fall_ps | 20-80 % times of the last divider flop's outb and of fb_div in the oscillator runs |
| fb_div_rise_ps, fb_div_fall_ps | the same at fb_div of the behavioural block, in the free run |
| step_error_pct | largest gap between the model's phase-step response and the settling run, share of the step |

The bench exits non-zero when a simulation fails or a waveform is missing or garbled. `--cycles` and `--step-ps` change the run and the step. `--oscillator transistor` runs the former settling run on the whole transistor deck instead (30 ns free runs until the oscillator is within 30 ppm of 6.4 GHz, then 300 ns, or `--settle-ns`), and `--solver default` runs its transients on the default solver.

| Loop figure | typical | slow | fast |
|---|---|---|---|
| fit_kvco_mhz_per_v | -168.9 | -161.4 | -162.3 |
| fit_vtune_6g4_v | 0.5418 | 0.5743 | 0.3576 |
| fit_frequency_at_preset_ghz (preset vtune 0.57, 0.60 and 0.62 V) | 6.3952 | 6.3959 | 6.3574 |
| phase_error_ps (rows lock_typical and lock_corners, at most 30) | 7.42 | 7.61 | 4.21 |
| error_mean_ps | -5.76 | -6.35 | -2.01 |
| lock_drift_ps (row lock_drift, at most 2) | 0.25 | 0.46 | 1.72 |
| step_error_pct (row model_agreement, at most 20) | 11.5 | 12.5 | 19.1 |
| model_offset_ps (two pump runs) | -5.77 | -4.47 | -10.01 |

These figures come from the clean-clone CI run at 35d5db4, before section b's diode bias, the feedback buffers and the trimmed lockstep mode (behavioural oscillator and dividers fitted to the extracted oscillator). The fit reads the oscillator at 50 steps a tank cycle, as the bands and pump benches do, so the loop locks where the whole deck at that step count would. fb_div_rise_ps and fb_div_fall_ps are sampled at the run's 25 ps step limit and read slower than the edge is (same note, Results).

![Loop settling at typical](doc/plots/lock_typical.png)

![Tuning curves at typical](doc/plots/tuning_typical.png)

The lock plot is drawn by `python3 -m scripts.plot_lock RUN_DIR PNG TITLE` from the run folder of `signoff sim signoff/pll.toml loop --corner typical` (schematic with a behavioural oscillator and dividers); the tuning curves come from `make tuning CORNER=typical` (scripts/tuning_curves.py, schematic).

## Pump bench

The pump bench (`python3 -m fabclk.pump`, bench pump in signoff/pll.toml) closes the pfd, the pump and the filter around a behavioural oscillator and divider. It first runs three copies of the transistor oscillator (bias, core, bank, coil and sense, with the CML divider as load) for 6 ns at the corner's preset band and trim, at vtune 50 mV apart about a point 45 mV below the loop bench's preset, and fits a quadratic through their frequencies. The behavioural oscillator follows that curve, so the loop locks where the transistor oscillator gives 6.4 GHz, with the gain it has there. The oscillator run also gives the tank common mode, at which the filter's varactor load (the oscillator core with its tail off) has its tank held.

The reference reaches the pfd through refbuf, and the behavioural divider's output through the kit buffer that drives fb at the pll level. The lock detector's NOR loads up and dn, and a TSPC stage and an inverter load ref and fb. A mismatch sample (mismatch models in $SIGNOFF_HEADER) skips the oscillator run and closes the loop around a straight-line oscillator at the corner's preset, since the static offset does not depend on the oscillator's gain. `--open-loop` replaces the closed loop by the open-loop zero-charge skew, with vctrl held at the lock point by a voltage source and the feedback edge moving 3 ps a cycle, which is quicker while designing.

In the linear model of the loop (600 uA, 4.5 kohm, 84 pF, 160 MHz/V) the slower closed-loop pole has a time constant of about 280 ns, or 56 reference cycles, so a run must start close to its own settled offset. Each run, nominal or sample, therefore closes the loop three times at 50 ps a step at most. Two pilot runs of 8 cycles estimate the settled offset from the last four cycles, as the phase error less its distance from the offset, which is the mean drop across R1 times the period over the pump current times R1 (2.7 V). The first pilot starts from the corner's nominal reference placement and the second from the first one's estimate, because an estimate from a start far off lies short of the offset. The measured run of 24 cycles has its reference moved by the second estimate's (pilot_offset_ps) distance from the pilot's first error, and its last 20 cycles give the offset and the spur. Its first error lands within about 2.5 ps of the estimate, not exactly on it, because the behavioural feedback edge moves by up to 1.5 ps with the placement of the time steps. The pump's dummy node and the pfd's dynamic flop nodes start as they sit in lock. Left to the operating point, they start near ground and mid-rail, and the dummy's recovery kicks vtune by about 100 mV, from which the 100-cycle sample runs of the previous method had not settled (seed 1 read +1.3 ps against -4.0 ps settled).

| Figure | Meaning |
|---|---|
| spur_dbc | reference sideband at 6.4 GHz, 20 log10(abs(Kvco) A1 / 2 fref), with A1 the fref component of vtune over the last 20 whole reference cycles |
| static_phase_error_ps | magnitude of the mean feedback-minus-reference error over the last 20 reference cycles |
| offset_ps, offset_drift_ps | that mean with its sign, and its drift as in the loop bench |
| pilot_offset_ps | the second pilot's estimate of the settled offset, at which the measured run starts |
| kvco_mhz_per_v, lock_vtune_v, tank_common_v | the oscillator's gain and lock point from the transistor run, and its tank common mode |
| zero_charge_skew_ps | with `--open-loop`, the skew at which the pump's net charge a cycle is zero |

| Pump bench figure | typical | slow | fast |
|---|---|---|---|
| preset band | 8 | 7 | 9 |
| lock_vtune_v | 0.478 | 0.518 | 0.295 |
| kvco_mhz_per_v | -166 | -166 | -149 |
| spur_dbc | -80.6 | -80.0 | -85.4 |
| ripple at fref on vtune (uV) | 225 | 241 | 145 |
| offset_ps, nominal | +1.7 | -4.0 | +1.5 |
| offset_ps over ten mismatch samples | -13.3 to +8.2 | -23.7 to +1.8 | -12.8 to +7.5 |
| time steps, nominal | 24,848 | 23,084 | 26,662 |

These figures come from the clean-clone CI run at 35d5db4, before section b's diode bias, the feedback buffers and the trimmed lockstep mode (extracted core and bank, 600 uA pump, R1 4.5 kohm, C1 84 pF). At fast the preset band 9 locks at 0.295 V, below the window's lower tap (signoff/pending, preset-fast). When the three oscillator points do not reach 6.4 GHz, they move along the line through them and run again, at most three rounds; every corner needed one round in that run.

The table predates the pilot runs. With them, `signoff sim` at typical (extracted core and bank, ten samples) gave a nominal offset of +1.7 ps, offsets of -11.7 to +6.8 ps over the ten samples and a spur of -80.8 dBc. The nominal run took 7,759 time steps (1,930 of them in the oscillator run) and each sample 5,649 to 5,723, against 24,913 and about 14,200 with the single runs of 160 and 100 cycles.


## Phase-noise bench

The phase-noise bench (`python3 -m fabclk.phase_noise`, bench phase_noise in signoff/pll.toml) estimates the free-running oscillator's phase noise at the trimmed and the preset code, at the preset band and the window centre. A trim balance reads the tank common-mode error and the frequency at five codes. A transient of charge kicks at each code gives the harmonics of the impulse sensitivity and the cycle's bias points, a pushing run gives its means, and a .noise run at each bias point (benches/oscillator/bias_points_tb.sp, one ngspice of about 280 MB a point) gives every device's noise. The means set the level, and the harmonics move it by less than 0.01 dB, so the kick run is kept short.

These runs (fabclk/oscillator_noise.py) are made once a corner and shared with the model bench, which takes its trimmed code and its oscillator noise from them. Whichever bench reaches them first computes them under a file lock in build/oscillator_noise/, and the other reads the stored result. Each bench prints a note naming the run folder that computed them (design note "Oscillator noise: one run a corner for the model and phase_noise benches").

| Run | Steps a cycle | Length a code | Time points at typical |
|---|---|---|---|
| trim balance | 50 | 8 ns, then 6 ns a code (five codes, one run) | 10,274 |
| charge kicks | 50 | 9 ns settling, 20 kicks 5 cycles apart, 3 ns after | 18,624 |
| pushing | 36 | 9 ns settling, then +50 and -50 uA at tankp and at the tail node, 9 ns each | 20,813 |
| device noise | | 8 bias points, one run each, 3 held nodes | |

The time points come from `signoff sim` at typical with the present settings (extracted core and bank), which printed -62.53 dBc/Hz trimmed and -62.47 dBc/Hz at the preset code at 100 kHz, both 0.06 dB below the run at 854b3aa with the kicks 8 cycles apart at 100 steps a cycle and the pushing run at 50. The kick fit's own means (isf_tank_kick_mean and isf_tail_kick_mean) are not used and depend strongly on the record, because the kick spacing is shorter than the slow recovery (design note "Model: the slow recovery of the kick fit sets the flicker estimate").

## Lockstep bench

The lockstep bench (`python3 -m fabclk.lockstep`, bench lockstep in signoff/pll.toml) runs the whole transistor deck of fabclk/deck.py for ten reference cycles started in lock. It builds the start state on transistors at the corner in four steps.

1. A free run at 50 steps a cycle (hold closed, pump off, 30 ns) from the loop bench's preset at every corner, repeated at most twice more until the oscillator is within 100 ppm of 6.4 GHz. The feedback edge of a run far from 6.4 GHz drifts by tens of picoseconds each reference cycle.
2. Offset runs at 50 steps released from that free run, first with the feedback edge 20 ps late and 20 ps early about a stored static phase (-10 ps at slow, +35 ps at fast, -5 ps elsewhere). When the net charges on the filter over the first two closed-loop cycles all have one sign, a further run is placed half an offset beyond the zero of the straight line through the two runs nearest zero charge, up to four offset runs in all. The two runs adjacent in phase whose charges differ in sign give the static phase (the phase of zero net charge), and their first edges give the slope of the reference path's delay against its spacing from the feedback edge. The bench fails when no two runs bracket zero charge.
3. A pilot run at 64 steps, three reference cycles past the release. The lines through the two bracketing offset runs give the reference delay whose first closed-loop error is the static phase, and the start slope there. The preset moves for that slope and for the frequency warping of trap integration between 50 and 64 steps, and the reference moves with the feedback edge.
4. The closed-loop run at 64 steps, ten reference cycles. It takes out the pilot's phase miss and its start slope, moved to the static phase along the offset runs' slope line.

| Figure | Meaning |
|---|---|
| dj_pp_ps | peak to peak of the clk1g6 rising edges against an ideal clock of their mean period, last five reference cycles |
| power_mw | power from vdd and vdd_quiet over the last five reference cycles |
| lock_failures | wrong results of the count checks (one feedback edge each reference cycle, 32 tank and 8 clk1g6 cycles each feedback period, in every run), of the sign checks (charge off the filter when the feedback edge is late, onto it when early, and a shrinking gap between the two offset runs), and lost lock (an error more than 30 ps from the static phase, or phase_ok low) |
| start_phase_error_ps | magnitude of the first closed-loop phase error less the static phase |
| start_slope_error_ppm | magnitude of the oscillator's frequency error over the first two closed-loop cycles |
| start_phase_ps, start_slope_ppm | the same with their signs |
| release_move_ppm | start slope at the static phase on the offset runs' line, less the free run's frequency error |
| pilot_phase_ps, pilot_slope_ppm | first phase error less the static phase, and start slope, of the pilot run |
| total_cpu_s, total_analysis_cpu_s | ngspice's transient analysis times and whole analysis times, summed over the bench's transient runs |
| quiet_ripple_mv | peak to peak of vdd_quiet minus vss_quiet averaged over each clk1g6 period, last five reference cycles |
| quiet_ripple_raw_mv | the same without the averaging |

The bench runs in the trimmed mode, at the trim code that the oscillator's own trim balance finds at the corner's preset band (18, 23 and 18 at typical, slow and fast), and `make lockstep-fallback CORNER=...` runs it at the preset code 16 for the two-mode comparison (design note "Lockstep bench: trimmed and fallback modes"). A plain operating point of the whole deck that fails on KLU is tried once more on the default solver with the outputs of the kit buffers ahead of div16 and the tap flop hinted to ground, since div16's clock buffer takes cml2cmos's mid-rail level at DC. When that fails as well, the operating point is reached from a solution at a seed vpreset, each tried on both solvers, and then from a solution at the other mode's trim code. At typical in the trimmed mode every seed fails from the bias hints, about 8 minutes a try beside other runs, so there the first operating point goes straight to the other mode's code (design note "Lockstep bench: the whole deck's operating point at typical", attempt 6).

The start state is held to 0.5 ps and 20 ppm by rows lockstep_start_phase and lockstep_start_slope, and the bench prints its other figures whatever the start state. It exits non-zero when a simulation fails, a waveform is missing or garbled, the coarse free runs end more than 100 ppm from 6.4 GHz, or the offset runs find no bracket of zero charge.

| Lockstep figure | typical | slow | fast |
|---|---|---|---|
| dj_pp_ps (row deterministic_jitter, at most 1 ps) | 0.084 | 1.059 | 0.155 |
| power_mw (row power_analog, at most 33 mW, judged at typical) | 7.96 | (6.71) | (9.20) |
| lock_failures (row lock_count_sign, at most 0) | 0 | 0 | 0 |
| quiet_ripple_mv (row quiet_supply_ripple, at most 0.464 mV) | 0.066 | 0.134 | 0.124 |
| quiet_ripple_raw_mv | 6.50 | 7.45 | 8.17 |
| start_phase_error_ps (row lockstep_start_phase, at most 0.5 ps) | 0.004 | 0.046 | 0.010 |
| start_slope_error_ppm (row lockstep_start_slope, at most 20 ppm) | 0.01 | 0.01 | 0.55 |
| static phase from the offset runs (ps) | -11.1 (two runs) | -6.2 (two runs) | +33.6 (two runs) |
| coarse free runs | 2 | 2 | 2 |
| release_move_ppm | +32.7 | +67.5 | +11.2 |
| vpreset of the closed-loop run (V) | 0.5653 | 0.6018 | 0.3811 |
| steps, all runs and closed-loop run | 106,736 and 33,912 | 102,206 and 32,655 | 107,875 and 33,872 |
| ngspice analysis time, every run (s, elapsed, so it grows with load) | 1,691 | 1,613 | 1,883 |
| ms a step, closed-loop run (schematic cells at 8473643) | 18.3 (11.4) | 18.5 (11.4) | 20.1 (11.9) |

These figures come from the clean-clone CI run at 35d5db4, before section b's diode bias, the feedback buffers and the trimmed lockstep mode (extracted core and bank). The extracted cells' coupling capacitors raise the whole deck's time a step by 60 to 70 % against the schematic cells in the clean-clone CI run of commit 8473643 (in parentheses in the table). Every run of the bench converged on KLU at every corner, since the whole deck's operating point now takes every node of the pll level and its blocks as hints (doc/notes/loop-klu-operating-point.md).

The static phase at fast (+33.6 ps from the offset runs) lies far from the pump bench's +1.5 ps; doc/notes/lockstep-fast-static-phase.md follows its cause.

## CPU time

The clean-clone CI run at 2a3e6d9 on this 8-core machine printed 6,596 s of wall time and 39,961 s of sign-off CPU: 5,109 s in the pll configuration's spec check and 1,439 s in its faults check, which reruns the model bench at every corner for lpf_r1_short, with the vco configuration on one core beside them. Three lockstep runs of the fallback mode for the two-mode document ran beside it for its first 25 minutes. The lockstep bench at typical set the end of the spec check: its first operating point took 39 minutes, and it ended 85 minutes in, 5 minutes inside its time-out. The earlier runs at b7f9205 and 926099a took 7,442 s and 6,983 s. All ran with the ngspice 45 in /usr/local/bin, one thread a run and up to nine runs at once. The plan allows 200 CPU-minutes and 45 minutes (signoff/pending, budget-ci-time).

The table gives each bench's wall time a run in the run at 2a3e6d9, read from the file times of its run folders. A run takes two to three times as long with the machine full as alone, and ngspice's own "analysis time" counts elapsed time, so it grows with the load too.

| Bench | Runs | Wall time a run (min) | Notes |
|---|---|---|---|
| lockstep | 3 | 54.8 to 85.1 | first operating point, coarse free runs and offset runs at 50 steps a cycle, a pilot and the closed-loop run at 64 (typical the longest) |
| loop | 3 | 29.9 to 38.7 | one oscillator fit pair, free run, behavioural settling run of 160 cycles and the model comparison |
| bands | 3 | 33.3 to 35.5 | one trim search and every band code at four vtune points a corner |
| model | 3 | 24.1 to 26.9 | block measurements, impulse sensitivity at 50 steps a cycle, device noise; rerun by the fault lpf_r1_short |
| phase_noise | 3 | 9.9 to 10.6 | trim balance, impulse sensitivity and device noise at two codes (fast killed for memory) |
| lock_sense | 3 | 5.9 to 6.3 | the lock detector's lead, lag and aligned cases |
| trim | 30 | 2.2 to 3.4 | ten mismatch samples a corner, the logic through d_cosim, 12 steps a tank cycle |
| pump | 33 | 0.9 to 3.9 | two pilots and a measured run of 24 cycles, nominal and mismatch samples alike |
| flow | 1 | 6.6 | the stock flow on the logic |
| logic | 1 | 0.4 | Verilator bench around the model and the Icarus reset test |

The locked limits file lists the lockstep and loop rows first, so those benches start at once and the samples fill the cores behind them.

## Design records

doc/design_review.rst holds the review of the architecture, with the test or run that covers each finding. doc/notes/ holds a short note on every design failure met so far, with its cause and fix. doc/trim_spread.md records the untrimmed trim spread and the segment sizing drawn from it. doc/extraction.md, generated by scripts/extraction_effect.py, records the extraction's effect on the oscillator. doc/datasheet.md, generated by scripts/datasheet.py from doc/datasheet.in.md and the reports of a sign-off run, is the IP's reference manual. doc/two_mode.md, generated by scripts/two_mode.py (`make two-mode`), compares the trimmed and fallback modes on one sign-off run, with the phase noise by source. The gm/ID and delay tables are generated into build/tables by scripts/gmid_tables.py.
