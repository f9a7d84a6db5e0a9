# Logic

The logic in rtl/ is synthesisable SystemVerilog, one module a file, clocked at 100 MHz by clk_logic (the reference divided by 2 in a TSPC flop). It starts the PLL from reset, trims the oscillator's symmetry, searches the band, and watches lock. Its top module is pll_logic. The timings are in rtl/pll_logic_pkg.sv, and every register that a part needs in the field is reached through a synchronous write and read port on clk_logic.

| File | Module |
|---|---|
| pll_logic_pkg.sv | default timings, reset codes, states and register addresses |
| pll_logic.sv | top level |
| pll_sequencer.sv | state machine and the analog enables |
| pll_trim_search.sv | symmetry trim, successive approximation on the trim comparator |
| pll_band_search.sv | band search, and the band steps asked for by the lock detector |
| pll_lock_detect.sv | lock, loss of lock and the vtune window watch |
| pll_registers.sv | register block |
| pll_tap_counter.sv | Gray counter in the tap100m domain |
| pll_gray_sync.sv | two-flop synchroniser of the Gray count into clk_logic |
| pll_reset_sync.sv | reset synchroniser, one for each clock |
| pll_logic_cosim.sv | d_cosim wrapper with one input vector and one output vector |

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk_logic | in | 1 | 100 MHz clock, the reference divided by 2 |
| rst_n | in | 1 | active-low reset, asserted asynchronously and released through two flops in each clock domain |
| tap100m | in | 1 | oscillator divided by 64, 100 MHz at 6.4 GHz |
| phase_ok | in | 1 | lock_sense result, retimed on the falling reference edge |
| trim_high | in | 1 | trim comparator, high while vcm is above vhalf |
| vtune_high | in | 1 | window comparator, high while vctrl is above the 0.80 V tap |
| vtune_low | in | 1 | window comparator, high while vctrl is below the 0.35 V tap |
| reg_write | in | 1 | write strobe, sampled on the rising edge of clk_logic |
| reg_addr | in | 4 | register address for writes and reads |
| reg_wdata | in | 8 | write data |
| reg_rdata | out | 8 | read data, registered, one cycle after reg_addr |
| band | out | 4 | cap_bank code; a higher code lowers the frequency |
| trim | out | 5 | trim segments; a higher code lowers the tank common mode |
| en | out | 1 | bias and oscillator enable |
| hold | out | 1 | holds vtune at vpreset through the filter's hold switch |
| pump_en | out | 1 | charge-pump enable |
| bias_settle | out | 1 | closes the switches across the resistors of the oscillator's tail-mirror gate filter and the pump's mirror gate filter, high in RESET and BIAS |
| locked | out | 1 | high in LOCKED |

Every output is a flop. The comparators are strobed by clk_logic (they evaluate while it is high and hold between strobes) and phase_ok changes on the falling reference edge, half a logic cycle away from the rising edge of clk_logic. These four inputs are therefore synchronous to clk_logic and enter the logic without synchronisers. A comparator result read on a rising edge comes from the strobe one cycle earlier. tap100m is the only foreign clock. Writes in the first two cycles after rst_n rises are lost, because the register block is still held by the reset synchroniser.

## Sequencer

| State | Outputs | Leaves when |
|---|---|---|
| RESET | en low, hold high, pump off, bias_settle high, preset codes | one cycle after the reset synchroniser releases |
| BIAS | en high, bias_settle high, preset codes loaded every cycle | BIAS_WAIT cycles, then CLOSE under the calibration bypass, else TRIM |
| TRIM | trim search, or the preset trim code in fallback mode | code found, or range exhausted (trim_fail, preset kept) |
| BAND | band search with vtune held at vpreset | code found, or target outside the bank (band_fail, end code kept) |
| CLOSE | hold released and pump enabled on the same edge | CLOSE_CYCLES cycles |
| LOCKWAIT | phase_ok and the window comparators watched | LOCK_CYCLES consecutive cycles of phase_ok with vtune inside the window |
| LOCKED | locked high, phase_ok watched | LOSS_MISSES phase misses within LOSS_WINDOW_CYCLES cycles: loss of lock, counted, back to BAND |

A write of the restart bit returns the sequencer to BIAS from any state, with hold high, the pump off and bias_settle high, and leaves every register as written. The mode bit and the preset codes act only in BIAS and TRIM, so changes to them take effect on restart.

The bias wait is compared with the BIAS_WAIT register on every cycle, so a shorter wait written during BIAS ends the state on the next edge. Under the calibration bypass the sequencer goes from BIAS straight to CLOSE with the preset codes, for parts calibrated once in production. A loss of lock under the bypass loads the preset band again.

The gate of the oscillator's tail mirror is filtered by an RC low-pass (100 kohm, 15 pF, 1.5 µs) against the bias block's noise. bias_settle closes a switch across its resistor while the bias settles, so that the start-up stays fast, and does the same for the 30 kohm filter on the pump's mirror gates. It falls on the edge that leaves BIAS, into TRIM or, under the calibration bypass, into CLOSE. A loss of lock returns to BAND and leaves bias_settle low.

CLOSE enables the pump and releases the hold on the same edge. This is safe only because the pump keeps its mirrors running while pump_en is low and steers both currents into its dummy branch. An earlier pump that cut its mirrors put a wrong-way step on vtune at that edge (doc/notes/loop-pump-enable-transient.md). The pump must not be enabled while the hold is closed, because the PFD then drives its average current through the hold switch and moves vtune away from vpreset.

## Trim search

The search is a 5-bit successive approximation on trim_high, starting from code 16. A bit is kept while the comparator reports vcm above vhalf, so that the search ends on the highest code whose error is still positive. vhalf sits half a trim step below half the tail voltage (doc/trim_spread.md, Sense offset), which centres the residual on zero for this search. A search that ends on the lowest code with a negative error would need the offset of the other sign.

Each bit takes TRIM_SETTLE cycles from the code change to the decision. Because the comparator result read at the decision comes from the strobe one cycle earlier, the sense filter gets TRIM_SETTLE − 1 cycles to settle. The default of 16 cycles allows for the comparator's kickback on vcm (about 10 mV peak to peak, averaging out between strobes). The trim bench writes the setting from the sense filter's measured time constant (below).

The search fails (trim_fail, preset code kept) when it ends on code 31 with the error still positive, or when every trial reads low and code 0 also reads low. Code 0 is checked with one more decision, since the successive approximation never tries it. In fallback mode TRIM loads the preset trim code in one cycle and sets no flag.

## Band search

The band search counts tap100m in its own domain with a 12-bit Gray counter, which is read into clk_logic through a two-flop synchroniser and converted to binary. A count over a window is the difference of two such readings, so the counter never has to be cleared across the domains. At 6.4 GHz one tap count arrives in each clk_logic cycle, so a window of W cycles expects exactly W counts, and one count is 6.4 GHz / W of oscillator frequency.

The search first makes BAND_COARSE_DECISIONS successive-approximation decisions over windows of BAND_WINDOW cycles. A bit is kept while the count still reaches the target, since a higher code lowers the frequency. It then measures the result code, and the code above it, over windows of BAND_FINE_WINDOW cycles, which resolve 8.9 MHz, a quarter of the smallest measured band step (36 MHz). When both lie on the same side of the target it walks one code at a time until two adjacent codes straddle it, and then keeps the nearer of the two. The walk corrects a coarse search that ended a code off, because a coarse count near the target can be wrong by one count (50 MHz). band_fail is set, and the end code kept, when code 0 counts more than one count below the target or code 15 more than one count above it. Every window starts BAND_SETTLE cycles after a band change.

In LOCKWAIT, vtune held outside the window for VTUNE_OUT_CYCLES cycles (2 µs) steps the band one code that way (vtune_high raises the code), and a step beyond code 0 or 15 sets band_fail. The band override register replaces both the search and the steps with its own code.

## Lock detection

lock_sense gives one phase_ok bit a reference cycle. It samples UP or DN after the reference edge and again after the feedback edge, and phase_ok is high only when both samples are low, so an error of either sign is a miss. At typical the thresholds are about +103 ps (feedback late) and −135 ps (feedback early), and about +37 and −53 ps at fast (schematic, benches/blocks/lock_sense_threshold_tb.sp).

LOCKWAIT declares lock after LOCK_CYCLES consecutive cycles with phase_ok high and both window comparators low. In LOCKED only phase misses count towards loss of lock, in a sliding window of LOSS_WINDOW_CYCLES cycles. vtune outside the window while locked sets the vtune warning in the status register and changes neither the band nor the loop, because a locked loop that tracks a temperature drift may move vtune out of the window while its phase stays right.

The window comparators watch vctrl against the filter's taps, vlow = 0.35 V and vhigh = 0.80 V at 1.2 V. The taps are ratiometric, so they sit at 0.33 and 0.76 V at 1.14 V. The measured band steps are 36–53 MHz (schematic, scripts/tuning_curves.py), and the bands testbench must check that adjacent bands overlap inside this window at every corner, with tap and comparator error counted.

## Registers

| Address | Name | Access | Bits | Reset | Function |
|---|---|---|---|---|---|
| 0x0 | CONTROL | read, write | 0 fallback, 1 bypass, 2 band override, 3 restart | 0 | mode bit (0 trim, 1 fallback), calibration bypass, band override enable; restart acts on the write and reads as 0 |
| 0x1 | TRIM_PRESET | read, write | 4:0 | 16 | preset trim code |
| 0x2 | BAND_PRESET | read, write | 3:0 | 8 | preset band code, used in BIAS and TRIM and under the bypass |
| 0x3 | BAND_FORCE | read, write | 3:0 | 8 | band override code |
| 0x4 | BIAS_WAIT | read, write | 7:0 | 50 | bias settling, cycles |
| 0x5 | TRIM_SETTLE | read, write | 7:0 | 16 | cycles from a trim code change to its decision |
| 0x6 | BAND_WINDOW | read, write | 7:0 | 16 | coarse band-count window, units of 8 cycles |
| 0x7 | FINE_WINDOW | read, write | 7:0 | 90 | fine band-count window, units of 8 cycles |
| 0x8 | STATUS | read | 0 locked, 1 trim_fail, 2 band_fail, 3 vtune warning, 4 vtune_high, 5 vtune_low | 0 | status |
| 0x9 | TRIM_RESULT | read | 4:0 | 16 | trim code in use |
| 0xA | BAND_RESULT | read | 3:0 | 8 | band code in use |
| 0xB | LOSS_COUNT | read | 7:0 | 0 | losses of lock since reset, saturating at 255 |
| 0xC | STATE | read | 2:0 | 0 | sequencer state (RESET 0, BIAS 1, TRIM 2, BAND 3, CLOSE 4, LOCKWAIT 5, LOCKED 6) |

The vtune warning is live, not sticky. trim_fail and band_fail are cleared when the state that sets them starts again, and the loss count is cleared only by reset.

## Timings

The package holds the default timings as `localparam int NAME = value;`, one a line, so that the model can read them.

| Name | Default | Meaning |
|---|---|---|
| BIAS_WAIT_CYCLES | 50 | BIAS, reset value of BIAS_WAIT |
| TRIM_BITS | 5 | trim decisions |
| TRIM_SETTLE_CYCLES | 16 | reset value of TRIM_SETTLE |
| BAND_SETTLE_CYCLES | 8 | wait after a band change before a window |
| BAND_COARSE_DECISIONS | 4 | coarse band decisions |
| BAND_WINDOW_CYCLES | 128 | coarse window, reset value of BAND_WINDOW times 8 |
| BAND_FINE_WINDOW_CYCLES | 720 | fine window, reset value of FINE_WINDOW times 8 |
| CLOSE_CYCLES | 1 | CLOSE |
| LOCK_CYCLES | 64 | consecutive good cycles for lock |
| LOSS_WINDOW_CYCLES | 16 | loss-of-lock window |
| LOSS_MISSES | 4 | misses in that window for loss of lock |
| VTUNE_OUT_CYCLES | 200 | vtune outside the window before a band step |
| WINDOW_UNIT_CYCLES | 8 | unit of the window registers |
| TRIM_PRESET | 16 | reset value of TRIM_PRESET |
| BAND_PRESET | 8 | reset value of BAND_PRESET and BAND_FORCE |
| TAP_COUNT_BITS | 12 | width of the tap counter |

From the release of rst_n the sequence takes, in clk_logic cycles:

| Step | Cycles | At the defaults |
|---|---|---|
| reset synchroniser and RESET | 3 | 3 |
| BIAS | BIAS_WAIT_CYCLES | 50 |
| TRIM, trim mode | 2 + TRIM_BITS × TRIM_SETTLE_CYCLES, and TRIM_SETTLE_CYCLES more when the search reads low down to code 0 | 82 |
| TRIM, fallback mode | 2 | 2 |
| BAND | 2 + BAND_COARSE_DECISIONS × (BAND_SETTLE_CYCLES + BAND_WINDOW_CYCLES + 1) + F × (BAND_SETTLE_CYCLES + BAND_FINE_WINDOW_CYCLES + 1), with F = 2 fine windows, one more for each code by which the coarse search ends off | 2008 |
| CLOSE | CLOSE_CYCLES | 1 |
| LOCKWAIT | at least LOCK_CYCLES + 1, plus the loop's settling | 73 to 103 in the logic bench |

The logic bench (model, `python3 -m fabclk.logic_bench`) measured 2138 cycles (21.4 µs) from the release of the reset to lock in fallback mode (case cold_start_fallback) and 2247 cycles (22.5 µs) in trim mode (case cold_start_trim). The band search takes 20.1 µs, longer than the 4 to 10 µs that the plan gave it, because a resolution of 9 MHz needs fine windows of 7.2 µs.

## Co-simulation

The trim bench runs the logic in ngspice through d_cosim with Verilator, and the whole deck can run it the same way (below), although its benches do not yet. `make cosim` builds build/cosim/pll_logic.so from rtl/ with ngspice's vlnggen script, and fabclk/cosim.py writes the deck lines:

- adc bridges (threshold vdd/2, 20 ps) from the pll's logic outputs clk_logic, tap100m, phase_ok, trim_high, vtune_high and vtune_low,
- the d_cosim instance, with 100 ps from a clock edge to its outputs,
- dac bridges (100 ps edges) through 200 ohm into the pll's band, trim, en, hold, pump_en and bias_settle inputs, which each meet a kit buffer inside pll,
- PWL sources with 100 ps edges, through 1 kohm and adc bridges, for rst_n and the register write port.

`cosim.build(folder)` builds the library into a run's own folder, and `cosim.whole_deck_lines(library, vdd, release, trim, band)` returns the lines of a whole-deck run. It releases the reset at 1 ns and writes the preset codes where they differ from their reset values, the calibration bypass, and then a bias wait of one cycle at `release`. `cosim.calibration_bypass` and `cosim.logic_lines` give the same writes and lines separately. A bridge draws no current, so the deck keeps its kit-buffer loads on the pll's outputs. Each write holds reg_write high for 15 ns, which covers one or two rising edges of clk_logic whatever the phase of the divider, so every write must be one that may be taken twice. The hold opens between 10 and 20 ns after the strobe of the bias-wait write rises (between 51 and 61 ns with the reset presets and no `release`), and a deck that must place the release more closely can time that strobe from the clk_logic edges of its own free run. Writes must start two logic cycles after the reset is released, since the register block stays in reset for two edges of clk_logic.

In the whole deck (fabclk/deck.py, shared by the loop and lockstep benches) with `logic="cosim"` the logic drives band, trim, hold, pump_en and bias_settle, and en comes from a source through 100 ohm from the start. The logic holds en low until the third clk_logic edge after the reset release, and the noiseless simulated oscillator does not start from a dead tank after it (doc/notes/cosim-whole-deck-enable.md), so the logic's en drives a kit-buffer load and must be high from the release on. The deck writes the band preset where it differs from the reset value (band 8), the calibration bypass, and the bias wait of one cycle at the run's release time, or no bias wait in a free run. A free run must stop before the reset bias wait of 50 cycles would end BIAS. The loop and lockstep benches still use the deck's default, `logic="sources"`, which drives every pin from a source through 100 ohm (doc/notes/cosim-whole-deck-enable.md). With the logic, a run reads the release from the hold falling through vdd/2 and require pump_en to rise within 1 ns of it. The reference keeps a fixed phase (first edge at 1 ns) up to 45 ns, so that clk_logic and the loading of the band preset are the same in every run, and moves to the run's own phase after that by stretching one period.

The library is built with Verilator's `--x-initial-edge`, because otherwise the asynchronous reset does not act on a reset that starts low and the outputs stay at zero until the first clock edge. The bridges still do not change at the operating point, where every logic output is low, so the deck sets band, trim, hold, pump_en and bias_settle to their reset values with an .ic for the operating point alone.

vlnggen names its library after the first .v file that it is given, and finds none among .sv files, so the Makefile renames the library it writes. The Makefile calls Verilator, Icarus, Yosys and ngspice by their full paths in /usr/local/bin, and puts /usr/local/bin first on PATH for vlnggen, which calls verilator by name. `make cosim-test` runs the logic alone in ngspice (fabclk/cosim_check.py), clocked through a 50 ohm source, and checks the CLOSE edge, the fall of bias_settle on that edge, the preset codes and lock.

## Trim bench

The trim bench (`python3 -m fabclk.trim`, bench trim in signoff/pll.toml) runs the logic's trim search through d_cosim on the oscillator level (core, bank, coil and trim_sense), loaded by div_cml2 and cml2cmos, with the trim comparator strobed by clk_logic through 50 ohm, the bias block, and kit buffers on the codes and on trim_high. The bias and oscillator are enabled from the start at the preset operating point (the corner's preset band and vtune), and the preset trim code 16 stands from the reset. The reset is released at 1 ns, and the reset synchroniser and the register writes run on a 2 ns clock from 3 ns. The bench writes the trim settling, then the override band and the override itself where the corner's preset band is not the reset value (slow and fast), and last a bias wait of one cycle, because the wait is compared live. TRIM starts on the next edge, and the first trial is set on the edge after that, from which clk_logic runs at its own 10 ns period, so the sense filter settles over the same intervals as on the part. The first trial comes at 13 ns at typical and 17 ns at slow and fast, and the first strobe that the search reads comes 10 ns later. The oscillator's start-up is over by then, since vcm less vhalf lies within 0.25 mV of its settled value from 10 ns on (typical, samples 1 and 2).

Before the search the bench measures the sense filter's time constant in a short run of trim_sense with the trim comparator's inputs on it: the time for vcm to cover 63 % of a 10 mV step of the tank common mode. The settling written is two time constants plus one cycle, rounded up to whole cycles. cm_error_mv is the magnitude of the tank common mode less half the tail node, averaged over whole oscillation cycles from 2 ns after the last code change to the end of the run 4 ns later, since the tank's common mode follows a code change within a nanosecond. The bench also prints the code found, the time constant, the settling, and its own time points, Newton iterations and transient CPU time, and fails when the last code change comes too late to measure.

The transient takes at most 12 steps a tank cycle (13 ps) and runs 119 ns at typical and 123 ns at slow and fast. ngspice lowers trtol from its default of 7 to 1 in any deck that holds XSPICE devices, and at 1 the truncation error holds the tank to about 32 steps a cycle whatever the maximum step, so the deck sets xtrtol to 7. With trtol at 1 a maximum of 16 steps a cycle gave 25,300 time points at typical, 7,100 of them rejected, against 29,000 at 32 steps. With xtrtol the maximum step binds again, and 12 and 16 steps a cycle gave the same codes as the bench before on samples 1 and 2 at typical (table below), with cm_error_mv within 0.012 mV.

| Sample (typical) | Code, before / after | cm_error_signed_mv, before / after | Time points, before / after | Newton iterations, before / after |
|---|---|---|---|---|
| 1 | 24 / 24 | -5.9985 / -5.9929 | 28,990 / 9,424 | 99,720 / 37,911 |
| 2 | 19 / 19 | -1.8276 / -1.8392 | 28,988 / 9,417 | 100,151 / 37,862 |

Before is the bench with the writes on a 4 ns clock, the first trial a search period after TRIM starts, 32 steps a cycle, trtol 1 and the 3 ns wait and 6 ns window (140 ns run), and after is the present bench. Both come from `signoff sim build/patient.toml trim --corner typical` on the extracted core and bank, with a local configuration that includes signoff/pll.toml and sets patience = 10. The ten samples at typical in the run after gave codes 16 to 24, cm_error_mv 0.35 to 6.19 (sample 10), 9,411 to 9,434 time points and 37,838 to 38,078 Newton iterations a sample, and 118 s of processor time a sample for the whole bench (/usr/bin/time), against 354 s before.

The table below holds earlier runs on the schematic cells, with the writes on the 10 ns logic clock and 50 steps a cycle.

| Run | Corner | Mismatch | Time constant (ns) | Settling (cycles) | Code | cm_error_mv | Time steps | Transient CPU (s) |
|---|---|---|---|---|---|---|---|---|
| `signoff sim signoff/pll.toml trim --corner typical,slow,fast --samples 0` | typical | none | 1.85 | 2 | 16 | 0.65 | 59,212 | 204 |
| same run | slow | none | 2.11 | 2 | 24 | 2.91 | 59,208 | 194 |
| same run | fast | none | 1.65 | 2 | 17 | 0.36 | 61,147 | 204 |
| `signoff sim signoff/pll.toml trim --corner typical --samples 10` | typical | samples 1 to 10 | 1.84 to 1.86 | 2 | 15 to 19 | 0.27 to 2.94 | 59,207 to 59,214 | 182 to 209 |
| `signoff sim signoff/pll.toml trim --corner slow --samples 10` | slow | samples 1 to 10 | 2.10 to 2.12 | 2 | 19 to 24 | 1.26 to 3.97 | 59,205 to 59,208 | 185 to 225 |
| `signoff sim signoff/pll.toml trim --corner fast --samples 10` | fast | samples 1 to 10 | 1.64 to 1.66 | 2 | 15 to 24 | 0.27 to 5.30 | 60,116 to 61,391 | 191 to 240 |
| `python3 -m fabclk.trim --corner typical --seed 1` | typical | seed 1 | 1.84 | 2 | 19 | 2.09 | 59,208 | 204 |

Every figure is schematic, with one ngspice thread at 50 steps an oscillator cycle. Mismatch under signoff comes from its header (the kit's MOS, resistor, capacitor and bipolar mismatch libraries), and the local runs use the MOS, resistor and capacitor mismatch libraries with `.option seed`. At slow without mismatch the search keeps code 24 with vcm 2.3 mV below vhalf, so the comparator's own offset at that common mode (0.42 V) sets the error there, not the sense filter. With the former 200 kohm legs the same typical seed-1 run at 25 steps a cycle (`--steps-per-cycle 25`) gave the same code as at 50 steps and cost 205 s against 285 s.

With 26 kohm sense legs the time constant is about 2 ns at every corner, so the search takes two cycles a bit, 100 ns in all. The former 200 kohm legs gave about 15 ns under the comparator's inputs, four or five cycles a bit and 88,000 to 111,000 steps (note "Trim search: slow sense filter under the comparator's load").

## Verification

The logic bench (`python3 -m fabclk.logic_bench`, bench logic in signoff/pll.toml) builds the RTL with Verilator into its run folder and closes it around a plant in Python. The plant takes the oscillator's band table at typical (6.11 to 6.83 GHz in steps of 36 to 53 MHz, the steps between codes set by hand within that range), the trim law from doc/trim_spread.md, a trim comparator offset drawn from a normal distribution with 8 mV at 3 sigma and 0.3 mV of noise a strobe from a fixed seed, a 5 ns sense filter, the lock_sense thresholds above, and the loop of fabclk/model.py (200 µA, 12.5 kohm, 24 pF, 1 pF, third pole at 42 MHz, 220 MHz/V) for the phase error and vtune after CLOSE. vtune that would settle beyond 0.30 or 0.85 V stays on that rail and the phase slips.

| Case | Expected outcome |
|---|---|
| cold_start_trim | lock from reset, the trim code that the plant's comparator allows, the nearer straddling band, no flag |
| cold_start_fallback | lock from reset with the preset trim code |
| trim_range_high, trim_range_low | the error keeps one sign over the whole range: trim_fail, preset kept, lock |
| target_above_bank, target_below_bank | band_fail at band 0 or 15, no lock |
| one_band_off_high, one_band_off_low | the oscillator moves 1.3 band steps after the search: vtune rails, the band steps once that way, lock, no loss counted |
| vtune_stuck_high | band stepped every 2 µs up to 15, band_fail, no lock |
| feedback_lags_1ns, feedback_leads_1ns | a 1 ns phase kick in LOCKED: loss of lock within 16 cycles, counted once, relock on the same band |
| vtune_drift_keeps_lock | a bypassed part locked at 0.786 V drifts 29 mV past the upper tap: still locked, vtune warning set, band unchanged, no loss |
| fallback_after_lock_restart | fallback written after lock acts only on restart; restart closes the hold and stops the pump at once, the preset code is used, written registers are kept |
| loss_and_relock | the oscillator drops 2.5 bands in LOCKED: loss of lock, a new search on a lower band, relock |
| reset_mid_search | reset in BAND: outputs at their reset values at once, registers at their defaults, lock afterwards |
| calibration_bypass | CLOSE within a cycle of the bias-wait write with the preset codes, no search, lock |

Every case also checks bias_settle against the state in every cycle (high in RESET and BIAS, low in the other states), and that pump_en is never high while bias_settle is, because the pump's mirrors only reach their current at the end of the bias wait. It prints one line a case and the figure failures, the count of failed checks. A failed case stays in the bench. The reset test (tests/logic/reset_test.sv, `make reset-test`) runs in Icarus, drives every input to a known value, asserts the reset before the first clock edge, reads back all 16 addresses after the release, and prints reset_unknowns, the count of outputs and read-backs that were X or Z at any point. The logic bench runs it too and prints the same figure. `make rtl-lint` runs `verilator --lint-only -Wall` and `make rtl-read` reads the RTL with Yosys's read_slang.

The fault tests/faults/logic_vtune_counts_as_miss.patch makes LOCKED count vtune outside the window as a phase miss, and case vtune_drift_keeps_lock must then fail.

The routed logic is checked by the flow bench (below) for routing violations, setup and hold slack at the slow and fast corners, and power at typical. It is not checked by LVS, because the flow's `make lvs` fails as installed, and its GDS is not run through the kit's KLayout DRC deck. The routing violations are the detailed router's own DRC count.

## Place and route

flow/run.sh (`make flow`, bench flow in signoff/pll.toml) takes pll_logic and the modules under it, without the d_cosim wrapper, through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2) to a routed block. Synthesis reads the RTL with Yosys's read_slang. The settings are in flow/config.mk and the constraints in flow/constraint.sdc, and every run first empties build/flow/orfs and build/flow/activity, because ORFS skips a stage whose results look newer than its inputs.

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow (sg13g2_stdcell_slow_1p08V_125C) and fast (sg13g2_stdcell_fast_1p32V_m40C) | both corners are timed and repaired in one session |
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.60 | |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 µm | the Liberty's fanout limit of 8 binds the clock tree too |
| CTS_BUF_LIST | sg13g2_buf_2, sg13g2_buf_4 | power (design note "Logic flow: clock tree power over the logic's share") |
| MAKE_TRACKS | pitch 0.48 µm in x and 0.42 µm in y on Metal1 to Metal5 | the platform's own tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 on Metal2 to Metal5 | |
| HOLD_SLACK_MARGIN | 0.1 ns | |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | decap cells as fill after routing make DRC errors |

clk_logic is a 100 MHz clock. tap100m is a clock of its own, asynchronous to clk_logic, with a period of 9.3 ns because the band search visits codes up to 6.83 GHz. A 5 % derate applies to cell and net delays, early 0.95 and late 1.05. The Gray count crosses from tap100m into pll_gray_sync, and the reset release into the tap domain's reset synchroniser. Both crossings are bounded by set_max_delay 9.3 -ignore_clock_latency with set_false_path -hold. Because one Gray bit changes a tap cycle, a data path shorter than a tap period gives the synchroniser a count at most one step old, which set_clock_groups would not hold.

Every port meets a sg13g2_buf_1 at the analog boundary, as in blocks/pll.sp. Inputs are driven by it and outputs are loaded by its input pin (2.3 fF). OpenSTA adds only the part of the driving cell's delay that the load causes, so the input delays below include the buffer at no load. Delays are from the rising edge of clk_logic at its port.

| Ports | Max (ns) | Min (ns) | Budget |
|---|---|---|---|
| trim_high, vtune_high, vtune_low | 5.0 | 0.1 | strobed comparators, which resolve while clk_logic is high |
| phase_ok | 8.2 | 2.0 | lock_sense's retiming flop on the falling reference edge (2.5 or 7.5 ns), its inverter and the kit buffer, 0.7 ns at slow; the minimum leaves 0.5 ns for the divider that makes clk_logic |
| reg_write, reg_addr, reg_wdata, rst_n | 5.0 | 0.0 | the fabric launches on clk_logic and keeps half a cycle |
| band, trim, en, hold, pump_en, bias_settle | 5.0 | 0.0 | the codes reach the analog blocks within half a cycle, ahead of the next strobe; nothing outside samples them |
| reg_rdata, locked | 5.0 | 0.0 | half a cycle for the fabric |

ORFS took 5.5 minutes of wall time with two threads on a lightly loaded machine, and `make flow` took 35 minutes at nice 19 beside a full CI run, so the bench allows 45 minutes. The flow bench prints the figures below from the flow's own final reports (logs and reports of 6_report and 5_2_route). It fails when ORFS fails, a report or line is missing or unparsed, the final report does not time both corners, or its text and its metrics disagree.

| Figure | Meaning |
|---|---|
| route_violations | DRC count of the detailed router's last iteration, matched against 5_route_drc.rpt |
| setup_slack_ns, hold_slack_ns | worst slack of the slow and fast corners in the final report, with the derate |
| power_mw | total power at typical in LOCKED (below) |
| power_internal_mw, power_switching_mw | its internal and switching parts |
| design_area_um2, core_utilisation_pct | standard-cell area and core utilisation of the final report |

Power is estimated on the routed netlist. `python3 -m fabclk.logic_bench --stimulus FILE` records case cold_start_trim from reset to lock and 2000 clk_logic cycles more in LOCKED, every input of the harness and every output of the RTL. flow/replay.sv replays that record on 6_final.v with the kit's cell models in Icarus, at the harness's own event times, checks every output against the RTL's in every cycle, and dumps the LOCKED interval as VCD. flow/power.tcl reads the typical Liberty (1.2 V, 25 °C), the routed database with the flow's final SDC and extracted SPEF, and the VCD through read_vcd, and the bench takes the total of report_power. In LOCKED the register port is idle and the searches hold their codes, while the tap counter, the synchroniser and lock detection run, so the clock trees and the flops' clock pins draw most of it. The model's oscillator runs at 6.4 GHz, so tap100m runs at 100 MHz. The zero-delay replay of a netlist with clock buffers could race, and the comparison with the RTL then fails the bench. Every pin must get its activity from the VCD, except the pins of antenna diodes (sg13g2_antennanp) that the router inserts. These are physical cells, absent from 6_final.v and so from the replay, and they only load a net whose driver is annotated. The bench identifies them by their cell in 6_final.def and names them in a note.

| Flow figure (routed, `make flow`) | Value | Row |
|---|---|---|
| route_violations | 0 | flow_violations, at most 0 |
| setup_slack_ns (slow and fast) | 0.101 | flow_setup_slack, at least 0 ns |
| hold_slack_ns (slow and fast) | 0.114 | flow_hold_slack, at least 0 ns |
| power_mw (typical, LOCKED) | 2.22 | power_logic, at most 3 mW |
| power of the flops, the clock trees and the rest (mW) | 1.62, 0.59, 0.014 | |
| design_area_um2 | 34,071 | |
| core_utilisation_pct | 42 | |

The worst setup path runs from reg_write into the TRIM_SETTLE register at slow, through seven delay cells that the hold repair put on the register port. Before bias_settle was added the flow gave 0.294 ns (from phase_ok into the miss window of pll_lock_detect) and 32,614 µm². Synthesis alone grew from 31,655 to 32,816 µm² with that one flop of 49 µm², so most of the growth is abc mapping the flattened logic differently. The hold slack is the flow's repair margin of 0.1 ns and a little more, since the inputs whose minimum delay lies below the clock tree's latency got delay cells. Power is an estimate from the typical Liberty's tables and the replayed activity, not a transistor simulation.

`make flow-plot` draws doc/plots/pll_logic_layout.png (layout/plot.py with the platform's layer properties) from the GDS of the last flow run.
