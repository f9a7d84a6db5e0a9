# Fabric-clock PLL on IHP SG13G2

This IP is the fabric clock of a network-switch die. It is an integer-N charge-pump PLL on IHP SG13G2 at 1.2 V that locks a 6.4 GHz complementary LC oscillator to a 200 MHz reference (N = 32) and drives 3.2 GHz and 1.6 GHz fabric clocks. Every analog block is a hand-written SPICE subcircuit on the PDK's devices, simulated in ngspice 45. The oscillator's NMOS and PMOS transconductances are held equal by a symmetry trim that nulls the tank common mode against half the tail-node voltage, which cuts flicker up-conversion.

```
 ref_in - refbuf -+-> pfd - up/dn -> cp -> lpf - vtune -> vco (core, bank, coil) -> div_cml2 -> cml2cmos -+-> div16 - fb -> pfd
                  |     +-> lock_sense -> logic    +-> window comparators (on vctrl) -> logic           +-> outbuf -> clk3g2, clk1g6
                  +- tspc /2 -> clk_logic          trim_sense -> comparator -> logic                     +- fb - tspc /2 -> tap100m -> logic
                  logic - band[3:0], trim[4:0], hold, en, pump_en, bias_settle -> analog, each through a kit buffer cell
```

## Results

Every figure below was read from the clean-clone run of `bash .ci/run` at 3d18977, which failed pll only because the pending list still held model_agreement, met in that run at every corner. The clean-clone run at 8356a09, with that row removed and otherwise only documents changed, gave the same values.csv, SIGNOFF OPEN on pll with every row that failed on the pending list, and SIGNOFF PASS on vco. signoff simulated the oscillator core, bank and tail filter extracted from their layout (capacitance only, parallel fingers merged, section Layout) and every other block as its schematic. Jitter and phase-noise figures are estimates from simulated sensitivities and device noise. The loop rows come from the settling run with a behavioural oscillator and dividers fitted to the extracted oscillator at the corner, and the lockstep rows from ten reference cycles on transistors alone in the trimmed mode (doc/benches.md). doc/datasheet.md, generated from the run at 8356a09, gives every row with its margin. Rows not met stand in signoff/pending with their reason.

| Row | Limit | typical | slow | fast | Bench, source | Status |
|---|---|---|---|---|---|---|
| band_cover_low | at most 6.25 GHz | 6.126 | 6.039 | 6.185 | bands, extracted | met |
| band_cover_high | at least 6.55 GHz | 6.707 | 6.677 | 6.702 | bands, extracted | met |
| band_overlap | at least 30 % | 55.4 | 47.3 | 63.4 | bands, extracted | met |
| band_overlap_window (own) | at least 30 % | 43.7 | 29.7 | 55.3 | bands, extracted | unmet at slow |
| kvco_tap_spread (own) | at most 15 % | 8.8 | 15.2 | 16.3 | bands, extracted | unmet at slow and fast |
| vtune_ripple_2f (own) | at most 5 mV | 2.20 | 2.39 | 2.23 | bands, extracted | met |
| bandwidth | 3 to 5 MHz | 3.49 | 3.34 | 3.68 | model on measured blocks, extracted oscillator | met |
| phase_margin | at least 55 deg | 59.6 | 58.0 | 60.2 | model on measured blocks, extracted oscillator | met |
| bandwidth_at_taps_min / max (own) | 3 to 5 MHz | 3.13 / 3.19 | 3.00 / 3.24 | 3.15 / 3.37 | model on measured blocks, extracted oscillator | met |
| phase_margin_at_taps (own) | at least 55 deg | 60.1 | 58.3 | 60.5 | model on measured blocks, extracted oscillator | met |
| jitter_trimmed | at most 1.5 ps | 0.317 | 0.331 | 0.308 | model, estimate | met |
| jitter_fallback | at most 2 ps | 0.317 | 0.332 | 0.308 | model, estimate | met |
| phase_noise_100khz (own) | at most -90 dBc/Hz | -79.5 | -82.0 | -76.8 | phase_noise, extracted oscillator, estimate | unmet |
| phase_noise_1mhz (own) | at most -113 dBc/Hz | -109.8 | -110.2 | -109.1 | phase_noise, extracted oscillator, estimate | unmet |
| reference_spur | at most -45 dBc | -82.7 | -82.5 | -85.3 | pump, extracted oscillator | met |
| static_phase_error | at most 30 ps, ten samples | 7.43 | 13.1 | 7.31 | pump, closed loop at vtune 0.525, 0.555 and 0.575 V, extracted oscillator (worst sample) | met |
| static_phase_error_taps (own) | at most 30 ps, ten samples | 9.82 | 14.2 | 9.66 | pump's tap deck, vctrl at either window tap, schematic (worst sample and tap) | met |
| trim_common_mode | at most 20 mV, ten samples | 4.9 | 4.7 | 3.9 | trim (logic through d_cosim), extracted oscillator (worst sample) | met |
| lock_typical | at most 30 ps | 9.58 | | | loop, behavioural oscillator and dividers fitted to the extracted oscillator | met |
| lock_corners | at most 30 ps | 9.58 | 1.68 | 6.11 | loop, as above | met |
| lock_drift (own) | at most 2 ps | 1.28 | 0.39 | 1.39 | loop, as above | met |
| model_agreement | at most 20 % | 10.1 | 12.2 | 16.4 | model against the loop's settling run | met |
| deterministic_jitter | at most 1 ps | 0.062 | 0.191 | 0.369 | lockstep, extracted oscillator | met |
| power_analog | at most 33 mW | 8.39 | | | lockstep, extracted oscillator | met (judged at typical) |
| lock_count_sign | 0 failures | 0 | 0 | 0 | lockstep, extracted oscillator | met |
| quiet_supply_ripple (own) | at most 0.464 mV | 0.017 | 0.042 | 0.096 | lockstep, extracted oscillator | met |
| lockstep_start_phase (own) | at most 0.5 ps | 0.008 | 0.006 | 0.026 | lockstep, extracted oscillator | met |
| lockstep_start_slope (own) | at most 20 ppm | 0.07 | 0.02 | 0.55 | lockstep, extracted oscillator | met |
| logic_bench | 0 failures | 0 | | | logic (Verilator around the model) | met |
| logic_reset | 0 unknowns | 0 | | | logic (Icarus) | met |
| lock_sense_lag, lock_sense_lead, lock_sense_aligned (own) | 0, 0, 1 | met | met | met | lock_sense deck, schematic | met |
| vtune_window (own) | at least 0.4 V | 0.450 | 0.427 | 0.472 | lpf deck, extracted oscillator as the filter's load | met |
| lpf_zero (own) | at most 650 kHz | 417 | 339 | 519 | lpf deck, schematic | met |
| cp_settle_source / cp_settle_sink (own) | at most 0.1 % | 0.049 / 0.056 | 0.008 / 0.079 | 0.001 / 0.001 | cp_settle deck, schematic | met |
| flow_violations | 0 | 0 | | | flow, routed logic | met |
| flow_setup_slack / flow_hold_slack | at least 0 ns, worse of slow and fast | +0.101 / +0.114 | | | flow, routed logic | met |
| power_logic | at most 3 mW | 2.22 | | | flow, typical Liberty with the logic bench's activity in LOCKED | met |
| lock_time_trimmed / fallback (stretch) | at most 8 us | 23.2 / 22.4 | 23.4 / 22.6 | 23.0 / 22.2 | model | missed, gates nothing |
| phase_noise_trim_gain (stretch) | at least 2 dB | 0.12 | 0.27 | 0.12 | phase_noise, estimate | missed, gates nothing |
| core_cover_margin (vco) | at least 0 MHz | 105.1 | 158.7 | 47.3 | core, extracted | met |

Of the measured parts of jitter_trimmed, the pump is the largest at typical and slow (0.125 and 0.156 ps) and the oscillator at fast (0.113 ps), below the budget lines of the dividers and the output buffer (0.2 and 0.15 ps), which are not measured. The oscillator's own phase noise misses its rows by 8 to 13 dB at 100 kHz and 3 to 4 dB at 1 MHz: the tail filter's resistor and the tail device reach the phase through the pairs' pushing (signoff/pending, phase_noise_100khz and phase_noise_1mhz). model_agreement is met at every corner since the pump's dummy buffer was rebuilt (16.4 % at fast, against 24.5 % at b0786e0), by a cause not traced, while lock_typical rose from 0.93 to 9.58 ps, because the settling run at typical still drifts from -11 to -7 ps over its last 60 cycles (signoff/pending, loop-typical-tail). band_overlap_window at slow and kvco_tap_spread at slow and fast miss since the bands bench reads each point settled, and the resized tail took kvco_tap_spread at slow from 13.6 to 15.2 %. Before, each point was read a few nanoseconds after a kick that left the oscillator several MHz low, most at the top of each band, and that error had hidden both misses (design note "Bands bench: start state of the free runs"). deterministic_jitter depends on the parity in which outbuf's divider and div16 power up, and the lockstep bench starts in the worse one (signoff/pending, divider-parity). doc/notes/ci-time.md lists every figure that moved against the run at 2a3e6d9, with its cause.

The own rows hold the design-review cases: lock_drift holds the settling run to a settled error, the three lock_sense rows keep the lock detector's lead and lag cases, vtune_window keeps the window wider than a band step, the rows at the taps hold bandwidth and margin wherever in the window the loop locks, and static_phase_error_taps holds the pump's balance with vctrl at either tap.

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
| vco_core | complementary cross-coupled pairs (PMOS 112/0.13 um, NMOS 26/0.26 um plus five binary trim segments), 15.4:1 PMOS mirror tail at 0.52 um for its flicker, its gate behind the tail filter, inversion-mode PMOS varactor in two AC-coupled sections (35 and 31 um a side, gates at vss through 4 kohm and at about half the supply from an rppd leg with a PMOS diode that follows the threshold), 3.75 pF RF bypass on vtune | extracted: band 8 reaches 6.4 GHz at vtune 0.45 V (model bench); Kvco -168 MHz/V at mid-window, within 6.8 % of it at the taps (13.7 % at slow, 10.9 % at fast, bands bench at 854b3aa); 2f ripple on vtune 2.3 mV peak to peak; start-up gain 2.0 at slow (doc/extraction.md). Schematic: 1.56 Vpp differential swing, tail 0.87 V; 1.9 mW | benches/blocks/vco_tb.sp, vco_startup_tb.sp, fabclk/bands.py |
| cap_bank | 4-bit binary cap_cmim bank, 29 fF a side per unit, series NMOS switch with pull-downs, 40 kohm rhigh from every bottom plate to vss, 38 fF fixed | extracted: coverage 6.13-6.71 GHz, steps up to 40 MHz (46 MHz at slow), overlap at least 49 % over 0.3-0.85 V and 32 % inside the window at every corner (bands bench). Schematic, before the fixed capacitor was cut: Q with every bit on 102 (68 at slow), with every bit off 384 (345 at fast) | benches/blocks/vco_bank_tb.sp, fabclk/bands.py |
| coil | differential pi model, 1.0 nH, Q 11 at 6.4 GHz, 30 fF to substrate a side | | |
| tail_filter | 1 Mohm rhigh from the tail mirror's diode to the tail's gate, 34 pF cap_cmim to vdd (four 75 um plates), and a PMOS bypass (80/0.13 um in 5 um fingers, well on the diode's gate) with a dummy of nine fingers, driven through a kit inverter by bias_settle; a cell beside the core | corner 3.6 kHz with the tail's gate; 0.5 nV/rtHz of its own at the gate at 1 MHz and 5 nV/rtHz at 100 kHz; under the bypass the gate settles within 0.1 mV in 376 ns from en (450 ns at slow), and the bypass opening moves the tail by at most 0.32 %; the tail's gate current then holds the gate 0.3 to 2.6 mV above the diode (schematic, 953d468; extracted at typical within 0.5 ns and 0.02 kHz, 91a1359) | benches/blocks/tail_filter_tb.sp |
| trim_sense | 26 kohm rppd legs 1.8 um wide and 20 fF on vcm; 26 kohm divider 1.4 um wide from the tail, offset by half a trim step | time constant 1.8 ns under the trim comparator's inputs (2.1 ns at slow), ripple on vcm 0.12 mV peak to peak (note "Trim search: slow sense filter under the comparator's load"); step 0.9 mV near the preset code, at most 2.2 mV | benches/blocks/vco_tb.sp, scripts/trim_spread.py |
| comparator | rail-to-rail preamplifier (NMOS and PMOS pairs, folded) into a StrongARM latch and a NOR hold latch | resolves 2 mV at common modes 0.35, 0.5 and 0.8 V at every corner; offset 3 sigma about 6.5 mV at 0.5 V and 8.6 mV at 0.8 V (10 mismatch seeds); 52 uW | benches/blocks/comparator_tb.sp |
| refbuf | four tapered inverters | 42 ps edges (20-80 %) from a square or sine input into the pfd, lock sense, wire and the logic clock's kit buffer (59 ps at slow); consecutive edges within 0.1 ps; 26 uW | benches/blocks/refbuf_tb.sp |
| pfd | two transistor-level fast-reset flip-flops, NAND and reset delay, aligned complementary outputs | UP and DN overlap 183 ps (253 ps slow, 131 ps fast); dead-zone gain 1.02-1.04 over -200 to +200 ps, 1.10 within 25 ps of zero; 87 uW | benches/blocks/pfd_tb.sp |
| lock_sense | samples UP or DN after the reference edge and again after the feedback edge, each through a delay line; phase_ok only when both samples are low | phase_ok low for a feedback edge 1 ns late and 1 ns early and high when aligned, at every corner; thresholds +103 and -135 ps; 81 uW | benches/blocks/lock_sense_tb.sp, lock_sense_threshold_tb.sp |
| cp | cascoded current-steering pump, 600 uA from a 24:1 source mirror of the bias's 25 uA and a 3:1 sink mirror of a 200 uA copy; the source mirror and the sink reference take their gates behind 30 kohm of rhigh, which a PMOS shorts while bias_settle is high, and a kick that starts the cascode bias; dummy branch held at vctrl by a two-stage unity-gain buffer (complementary pairs into a folded cascode, class-AB output, 6 pF load), mirror-image switch drivers with 10 um of gate on every input; en low steers both currents to the dummy | UP and DN mismatch +0.05 % at 0.6 V (+2.04 % at 0.3 V and -0.98 % at 0.85 V at slow), random 3 sigma 1.09 % over 0.3-0.85 V (0.99 % slow, 1.21 % fast, 30 fixed seeds); dummy within 0.35 mV of vctrl over 0.3-0.85 V at every corner, buffer offset 0.6-0.8 mV sigma; static phase with vctrl at the window taps -4.1 and -3.7 ps (+1.8 and -6.2 ps at slow, -4.7 and +1.4 ps at fast; pump bench's tap deck, schematic pfd and pump, clean-clone CI run at 3d18977); both-on noise 36 pA/rtHz at 1 MHz and 139 pA/rtHz at 10 kHz, as before the buffer change; source and sink within 0.049 and 0.056 % of their settled currents when the bias wait ends (0.008 and 0.079 % at slow, 0.115 and 0.119 % at fast_hot); 1.28 mW (design note "Pump: static phase at the window taps") | benches/blocks/cp_tb.sp, cp_mismatch_tb.sp, pump_offset_tb.sp, cp_settle_tb.sp, benches/model/small_signal_tb.sp |
| lpf | R1 4.5 kohm rppd, C1 84 pF and C2 1 pF cap_cmim, R3 0.92 kohm rppd into the oscillator's RF bypass for the third pole, transmission-gate hold switch, rppd window taps | zero 417 kHz, second pole 7.5 MHz, third pole 42 MHz with the switched-off core as load; taps 0.350 and 0.800 V; hold settles to 1 mV in 2.4 us from 0.3 V | benches/blocks/lpf_tb.sp |
| div_cml2 | CML divide-by-2, AC-coupled clock pairs, rppd loads | divides 5.5-11 GHz (to 9 GHz at slow); 12.3 fF on each tank side; 1.75 mW | benches/blocks/div_cml2_tb.sp |
| cml2cmos | NMOS pair with PMOS mirror load, AC-coupled self-biased inverter | duty 52.1 %; its output toggles to 10 GHz of tank (7.5 GHz at slow), and the chain delivers both fabric clocks to 8.5 GHz at typical, but at slow with the testbench's ideal 100 uA not even at 6.4 GHz, although it works in the whole deck at slow (doc/notes/div-outbuf-slow-chain.md); at slow process, 1.14 V and -40 C the converter gives no output, so the PLL does not lock there (doc/crossings.md) | benches/blocks/div_cml2_tb.sp, clock_path_tb.sp |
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
| bias_settle | input | quiet and switching, through a kit buffer on each | shorts the resistors of the tail filter and the pump's gate filter while the bias settles |
| phase_ok, trim_high, vtune_high, vtune_low, tap100m, clk_logic | output | switching, through kit buffers | to the logic |
| vdd_quiet, vss_quiet | supply | quiet | supply and ground of the oscillator and the clock path |

The ports keep the first loop's order, with the quiet pins added at the end.

Block figures come from single runs of each testbench at typical with `python3 -m fabclk.run`; the corner figures quoted were run the same way at slow and fast. The untrimmed trim spread (doc/trim_spread.md) runs from -2.8 to +9.7 mV over the three corners and ten mismatch samples.

## Layout

The oscillator core (vco_core), the switched bank (cap_bank) and the tail filter (tail_filter) are drawn by layout/vco.py, which `make layout` runs on the Python that holds KLayout's module, with gdstk 1.0.2 in build/venv. The devices are the kit's PCells, made through klayout.db and placed flat with gdstk, and the script draws the wiring of these three cells alone. It writes build/gds/vco_core.gds, build/gds/cap_bank.gds and build/gds/tail_filter.gds, which are never committed. The coil stays a pi model outside the drawn cells and lands on two 20 x 20 um TopMetal2 pads at the core's far edge.

The tank's axis is the cells' axis of symmetry, with tankp on the left and tankn on the right. The core lies above the bank and the two abut on the line where their TopMetal2 tank rails (8 um wide) meet, so no wire joins them at the vco level. In the core, the NMOS and PMOS pairs are split into halves placed A B B A between dummy rows, the trim segments alternate their row order from bit to bit, and every row joins its rail through a short stack just inside the rail. The coupling capacitors of the varactors sit under the rails, the varactor sections are mirrored about the axis, and the tail mirror (six rows of 25 fingers with a well tie on each side), the decoupling and the RF bypass lie outside the tank's ptap ring. The tail has no capacitor, so none is drawn. In the bank, the bits are stacked from the rails' ends, largest first, with each bit's units under the rails and its series switch on the axis between them, drawn as two mirrored halves, with the pull-downs and rhigh resistors beside it. The band lines come in on Metal4 from the far edge.

The tail filter is a cell of its own, placed right of the core's mirror corner. Its 150 um capacitor is four 75 um MIM plates, because the kit's deck allows at most 5625 um2 in one MIM device, its rhigh is a meander of four segments, and the bypass switch, its dummy and the kit's inverter lie below the meander. The wire of about 111 um from the filter to the core's tail_gate is left to the vco level, where blocks/vco.sp estimates it at 10 fF. The drawn sizes are constants of layout/vco.py, listed in doc/extraction.md (section Drawn sizes).

| Cell | Area (um2) | Wiring capacitance (fF) | Added to tankp / tankn (fF) | Checks (signoff/vco.toml) |
|---|---|---|---|---|
| vco_core | 33,811 | 779 | 114.6 / 114.5 | drc (kit's KLayout deck), lvs (Magic and netgen, 42 devices and 14 ports), pex (capacitance only): pass |
| cap_bank | 2,376 | 233 | 11.9 / 12.8 | drc, lvs (29 devices and 7 ports), pex: pass |
| tail_filter | 29,308 | 321 | | drc, lvs (6 devices and 5 ports), pex: pass |

The areas and wiring capacitances are signoff's figures (CELL.area_um2 and CELL.wiring_fF) from `signoff run signoff/vco.toml --only drc,lvs,pex -j 1` at 91a1359, with the final sizes of i14-osc at 953d468. The capacitance added to the tank nodes sums every extracted capacitor on the net in Magic's netlists in build/extracted (`make extracted`). The layout fault, bank_switch_half_strapped_as_p (tests/faults/), gives the n half of every series switch the p half's strap pattern, which shorts each bit's plates, and lvs of cap_bank catches it.

Magic writes every finger as its own transistor, 346 in vco_core, 120 in cap_bank and 27 in tail_filter. `make extracted`, which `make build` runs after the layout, has `signoff extract` write Magic's netlists to build/extracted and then joins their parallel fingers with layout/merge_extracted.py into CELL.merged.spice (29, 12 and 4 transistors), keeping every extracted capacitor. The extracted keys of signoff/vco.toml and signoff/pll.toml name the merged netlists, so lvs and pex check them and every bench simulates them. A merged transistor keeps the single finger's w and ng and takes the finger count as m, because the kit's model divides the outer fringe capacitance by ng. On the core bench the merged netlists agree with Magic's to within 3e-5 % in frequency, Kvco and swing at every corner, and a time point costs 3.7 to 6.3 times less (Extraction's effect on the oscillator, section Merged extracted netlists).

![vco_core](doc/plots/vco_core_layout.png)
![cap_bank](doc/plots/cap_bank_layout.png)

The plots come from layout/plot.py (`klayout -zz -r layout/plot.py -rd gds=... -rd png=...`).

### Logic

The logic (rtl/) goes through the kit's stock OpenROAD flow on the ihp-sg13g2 platform by flow/run.sh (`make flow`, bench flow in signoff/pll.toml), timed at the slow and fast corners with a 5 % derate on cells and nets. The routed block has 0 routing violations, +0.101 ns of setup and +0.114 ns of hold slack at the worse corner, 2.22 mW at typical with the activity of the logic bench's run in LOCKED, and 34,071 um2 of standard cells at 42 % utilisation (clean-clone CI runs at 2a3e6d9 and 60f0cf5, flow bench). It is not checked by LVS, because the flow's `make lvs` fails as installed, nor by the kit's DRC deck, and the routing violations are the detailed router's own count. doc/logic.md holds the flow's settings and figures.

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

## CPU time

The clean-clone CI run at 3d18977 on this 8-core machine printed 2,246 s of wall time (37.4 minutes) and 15,631 s of sign-off CPU (261 minutes), and the shell's `time` gave 261.5 CPU-minutes for the whole of .ci/run (259.3 user and 2.3 system). The pll configuration's spec check took 2,124 s and its faults check 64 s, with the vco configuration on one core beside them. Every ngspice ran on one thread. The plan allows 45 minutes and 200 CPU-minutes, so the CPU target is missed (signoff/pending, budget-bench-cpu). This machine runs the same work about 1.4 times slower than the one of the earlier runs: the bands bench, whose circuit and deck did not change, took 21.1 CPU-minutes against 15.0 in the run at b0786e0, which took 184.3 CPU-minutes in all. The pump bench's tap deck adds about 10 CPU-minutes in this run. The clean-clone run at 8356a09, which changed only documents and the pending list, took 2,174 s of wall time and 253.5 CPU-minutes (251.4 user and 2.0 system).

The table gives each bench's CPU, summed over its runs from the bench_cpu_s figure that each command prints (its own process and its reaped ngspice runs), and its wall time a run, read from the file times of its run folders. The decks that signoff runs itself (lock_sense, lpf, cp_settle) print no CPU figure.

| Bench | Runs | CPU (min, all runs) | Wall time a run (min) | Notes |
|---|---|---|---|---|
| lockstep | 3 | 80.8 | 26.0 to 30.5 | trim balance, one coarse free run and two offset runs at 50 steps a cycle, a pilot and the closed-loop run at 64, each from the set state |
| loop | 3 | 53.0 | 16.7 to 19.2 | one oscillator fit pair, free run, behavioural settling run of 160 cycles |
| trim | 30 | 31.7 | 1.0 to 1.2 | ten mismatch samples a corner, the logic through d_cosim, 12 steps a tank cycle (fast samples the longest) |
| pump | 33 | 29.1 | 0.8 to 1.4 | two pilots and a measured run of 24 cycles, and the tap deck, nominal and mismatch samples alike |
| model | 3 | 26.4 | 7.7 to 9.5 | block measurements, and the shared oscillator-noise run (trim sweep, kicks, pushing at the centre and the taps, device noise) |
| bands | 3 | 21.1 | 7.4 to 7.5 | one trim search, every band code at four vtune points, seven gain points a corner |
| phase_noise | 3 | 0.0 | 0.0 | reads the model bench's stored oscillator-noise run |
| logic | 1 | 0.4 | 0.4 | Verilator bench around the model and the Icarus reset test |
| flow | 1 | | 4.9 | the stock flow on the logic (its tools' CPU is not printed) |
| lock_sense | 3 | | 0.43 to 0.76 | the lock detector's lead, lag and aligned cases |
| lpf | 3 | | 0.1 | the filter's window, hold and zero |
| cp_settle | 3 | | 0.1 | the pump's mirrors from en to the end of the bias wait |

The locked limits file lists the lockstep, loop, model and bands rows first, so those benches start at once and the samples fill the cores behind them. The lockstep bench sets the end of the spec check, and the flow, which starts behind it, adds about 5 minutes.

## Design records

doc/benches.md describes the benches that measure the rows, their runs and their figures. doc/design_review.rst holds the review of the architecture, with the test or run that covers each finding. doc/notes/ holds a short note on every design failure met so far, with its cause and fix. doc/trim_spread.md records the untrimmed trim spread and the segment sizing drawn from it. doc/extraction.md, generated by scripts/extraction_effect.py, records the extraction's effect on the oscillator. doc/datasheet.md, generated by scripts/datasheet.py from doc/datasheet.in.md and the reports of a sign-off run, is the IP's reference manual. doc/two_mode.md, generated by scripts/two_mode.py (`make two-mode`), compares the trimmed and fallback modes on one sign-off run, with the phase noise by source. The gm/ID and delay tables are generated into build/tables by scripts/gmid_tables.py.
