# Fabric-clock PLL datasheet

<!-- generated: provenance -->

The fabric-clock PLL is an integer-N charge-pump PLL on IHP SG13G2 at 1.2 V. It locks a 6.4 GHz complementary LC oscillator to a 200 MHz reference with a feedback division of 32, and drives a 3.2 GHz and a 1.6 GHz fabric clock. The oscillator's NMOS and PMOS transconductances are held equal by a symmetry trim, which nulls the tank common mode against half the tail-node voltage and so cuts flicker up-conversion. A fallback mode freezes the trim at a preset code.

The IP has two parts. The analog level `pll` holds every transistor block with its kit buffer cells, wire loads and decoupling. The logic `pll_logic` is synthesisable SystemVerilog clocked at 100 MHz by the reference divided by 2. It runs the start-up sequence, the symmetry trim, the band search and the lock watch, and it holds the register block through which the switch die controls the PLL.

## Block diagram

```
 ref_in - refbuf -+-> pfd - up/dn -> cp -> lpf - vtune -> vco (core, bank, coil) -> div_cml2 -> cml2cmos -+-> div16 - fb -> pfd
                  |     +-> lock_sense -> logic    +-> window comparators (on vctrl) -> logic           +-> outbuf -> clk3g2, clk1g6
                  +- tspc /2 -> clk_logic          trim_sense -> comparator -> logic                     +- fb - tspc /2 -> tap100m -> logic
                  logic - band[3:0], trim[4:0], hold, en, pump_en, bias_settle -> analog, each through a kit buffer cell
```

| Block | Function |
|---|---|
| bias | beta multiplier with start-up, and a bandgap voltage forced across an rppd of the filter resistor's width, so that the pump current times the filter resistance holds over corners |
| vco_core | complementary cross-coupled pairs with a PMOS mirror tail, five binary NMOS trim segments and an inversion-mode PMOS varactor in two AC-coupled sections |
| tail_filter | 100 kohm and 15 pF low-pass between the tail mirror's diode and the tail's gate, bypassed while bias_settle is high |
| cap_bank | 4-bit binary cap_cmim bank with series NMOS switches and pull-downs |
| coil | 1.0 nH differential coil, Q 11 at 6.4 GHz, as a pi model outside the drawn block |
| trim_sense | rppd sense of the tank common mode and of half the tail voltage, offset by half a trim step |
| comparator | strobed rail-to-rail comparator, one for the trim and two for the vtune window |
| refbuf | reference input buffer |
| pfd | tri-state phase-frequency detector with fast-reset flip-flops and a reset delay |
| lock_sense | phase_ok from samples of UP and DN after the reference edge and after the feedback edge |
| cp | 600 uA cascoded current-steering pump with a unity-gain dummy-branch buffer |
| lpf | third-order passive filter (R1 4.5 kohm, C1 84 pF, C2 1 pF, R3 0.92 kohm into the oscillator's RF bypass), hold switch to vpreset, window taps at 0.35 and 0.80 V |
| div_cml2 | CML divide-by-2 from the tank |
| cml2cmos | CML to rail-to-rail converter |
| tspc_div2 | TSPC divide-by-2 (four form div16, one gives tap100m, one clk_logic) |
| outbuf | 3.2 GHz driver and divide-by-2 to 1.6 GHz, with drivers for the fabric loads |
| decoupling | 15 pF cap_cmim behind a 10 ohm rppd, two on each supply domain |

The pfd's UP output drives the pump's DN input, because the varactor's gain is negative. The window comparators watch vctrl, which equals vtune at DC, so that their kickback and input capacitance stay off the varactor.

## Pins

### Analog level

The ports are listed in the order of the `pll` subcircuit.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| vdd, vss | supply | switching | supply and ground of the dividers, the reference side, the pump and the comparators |
| ref_in | input | switching | 200 MHz reference |
| clk3g2 | output | quiet | 3.2 GHz fabric clock |
| clk1g6 | output | quiet | 1.6 GHz fabric clock |
| vpreset | input | quiet | voltage that the hold switch puts on the filter |
| band3 to band0 | input | quiet, through kit buffers | cap_bank code from the logic, a higher code lowering the frequency |
| trim4 to trim0 | input | quiet, through kit buffers | trim segments from the logic, a higher code lowering the tank common mode |
| en | input | quiet, through a kit buffer | bias and oscillator enable |
| hold | input | quiet, through a kit buffer | holds the filter at vpreset while high |
| pump_en | input | switching, through a kit buffer | charge-pump enable |
| bias_settle | input | quiet and switching, through a kit buffer on each | shorts the resistors of the tail filter and the pump's gate filter while high, so the tail and the pump settle within the bias wait |
| phase_ok | output | switching, through a kit buffer | lock_sense result, to the logic |
| trim_high | output | switching, through a kit buffer | trim comparator, high while the tank common mode is above half the tail voltage |
| vtune_high | output | switching, through a kit buffer | window comparator, high while vctrl is above the 0.80 V tap |
| vtune_low | output | switching, through a kit buffer | window comparator, high while vctrl is below the 0.35 V tap |
| tap100m | output | switching, through a kit buffer | oscillator divided by 64, 100 MHz in lock |
| clk_logic | output | switching, through a kit buffer | reference divided by 2, the logic's clock |
| vdd_quiet, vss_quiet | supply | quiet | supply and ground of the oscillator, the bias, the filter and the clock path |

The quiet domain holds the oscillator, the bias, the loop filter, the CML divider, the converter, the output buffer and the kit buffers that drive band, trim, en, hold and bias_settle. In lock every current on it repeats with clk1g6. The switching domain holds the feedback dividers, the tap and logic-clock flops, the reference buffer, the pfd, the lock sense, the pump and the comparators. The two domains must be brought out on separate pins, because the path from the tank to clk1g6 moves by about 0.65 ps for every mV on its supply and the 100 and 200 MHz switching must stay off it.

### Logic

| Port | Direction | Width | Function |
|---|---|---|---|
| clk_logic | in | 1 | 100 MHz clock from the analog level |
| rst_n | in | 1 | active-low reset, asserted asynchronously and released through two flops in each clock domain |
| tap100m | in | 1 | from the analog level, counted in its own clock domain |
| phase_ok, trim_high, vtune_high, vtune_low | in | 1 each | from the analog level |
| reg_write | in | 1 | write strobe, sampled on the rising edge of clk_logic |
| reg_addr | in | 4 | register address for writes and reads |
| reg_wdata | in | 8 | write data |
| reg_rdata | out | 8 | read data, registered, valid one cycle after reg_addr |
| band | out | 4 | to band3 to band0 |
| trim | out | 5 | to trim4 to trim0 |
| en, hold, pump_en, bias_settle | out | 1 each | to the analog level |
| locked | out | 1 | high in LOCKED |

Every logic output is a flop. The comparators are strobed by clk_logic and phase_ok changes on the falling reference edge, so these inputs are synchronous to clk_logic and enter the logic without synchronisers. tap100m is the only foreign clock. Writes in the first two cycles after rst_n rises are lost, because the register block is still held by its reset synchroniser.

## Operating conditions

| Parameter | Condition |
|---|---|
| supply, vdd and vdd_quiet | 1.2 V +-5 % (1.14 to 1.26 V) |
| temperature | -40 to 125 C, except slow process at 1.14 V and -40 C, where the PLL does not lock (open item crossings) |
| reference at ref_in | 200 MHz, rail-to-rail square with 100 ps edges through 50 ohm, or a sine of 0.6 V peak about 0.6 V through 50 ohm |
| load on clk3g2 and on clk1g6 | the input of one sg13g2_buf_8 and 50 fF of wire each |
| supply and ground leads | verified with 0.3 ohm and 0.5 nH on every supply and ground pin |
| vpreset | DC inside the vtune window, near its centre, since the band search runs with vtune held there (the benches drive 0.57 to 0.62 V through 1 kohm) |
| register port | synchronous to clk_logic |

The rows below are judged at three corners of process, supply and temperature. Resistors, capacitors and bipolars take the kit's worst-case or best-case models with the process.

<!-- generated: corners -->

## Performance

Each row of the specification is judged at every corner it names, on the oscillator core and bank extracted from their layout (capacitance only) and on every other block as its schematic. The margin is the worst corner's distance inside the limit, in the row's unit, and is negative where the row is missed. Rows marked own are the project's own rows, which keep design-review cases, and the row marked vco belongs to the drawn core and bank alone. A row judged over mismatch samples gives the worst sample at each corner. A row that is not met carries the first clause of its reason on the pending list, and a row whose part of the design is not built yet prints as not built.

The source says what made each figure:

| Source | Meaning |
|---|---|
| extracted | a transistor bench that simulates the drawn core and bank as extracted, with every other block as its schematic |
| schematic | a transistor bench whose blocks are all schematic |
| behavioural oscillator | the loop is closed around a behavioural oscillator fitted to runs of the extracted oscillator at the corner, with behavioural dividers in the loop bench |
| model | the phase-domain model, on block measurements made at the same corner |
| estimate | random jitter and phase noise are estimates from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient |
| RTL | the logic bench around the model in Verilator, or the reset test in Icarus |
| routed logic | the logic through the kit's OpenROAD flow |

<!-- generated: rows -->

The two static-phase rows read the pfd and the pump at different vtune. static_phase_error closes the loop around a straight-line oscillator that gives 6.4 GHz at vtune 0.525, 0.555 and 0.575 V at typical, slow and fast, and its nominal run at the fitted lock point of the transistor oscillator. static_phase_error_taps holds vctrl at each tap of the vtune window (7/24 and 16/24 of the supply), in a deck of the pfd and the pump alone, and gives the larger magnitude of the two, because the loop may settle anywhere inside the window.

The lock rows come from two runs that stand in for one long settling run. The loop bench settles from a 100 ps phase error with the behavioural oscillator and dividers, and the lockstep bench runs ten reference cycles of the whole transistor deck started in lock. The lockstep bench gives the deterministic jitter, the power and the count and sign checks.

The stretch rows below are printed and gate nothing. The oscillator's phase noise at 100 kHz is still set by the noise on the tail's gate, where the tail filter's corner lies and its own 100 kohm takes the place of the bias block's noise, and not by the tank. That noise does not depend on the trim, so the trim's gain on the phase noise stays near 0.1 dB (design note "Integrated jitter: the bias block's noise on the oscillator tail").

<!-- generated: stretch -->

### Oscillator phase noise

The table sets the phase_noise bench's estimate of the free-running oscillator's phase noise in the trimmed mode, at the preset band and the window centre on the extracted core and bank, beside the Leeson limit of its tank. The limit is the noise of the tank's own loss with F = 1 at the swing measured in the same run, with the coil's 1.0 nH and a tank Q of 9 as the architecture takes it (the coil's 11 with the bank and varactor losses), since no bench measures the tank's Q. Its signal power is V²/2R<sub>p</sub> with R<sub>p</sub> = QωL. The gap is the estimate less the limit. The figure of merit takes the oscillator's DC power, its supply current times vdd in the same run. The swing is the amplitude of the fundamental of tankp - tankn.

<!-- generated: oscillator_noise -->

### Jitter by source

The model bench splits the integrated jitter at 1.6 GHz over 10 kHz to 100 MHz into its sources in both modes, in ps rms. These are estimates, and they add in quadrature to the totals that rows jitter_trimmed and jitter_fallback judge. The reference is assumed at a -150 dBc/Hz floor and -135 dBc/Hz at 10 kHz, and the dividers and the output buffer stand as the architecture's budget lines, because they are not simulated.

<!-- generated: jitter_sources -->

## Power

The block figures below are schematic figures from single runs of each block testbench at typical, one instance each. The TSPC figure is for one stage at 3.2 GHz. The other TSPC stages, cml2cmos, trim_sense and the kit buffer cells have no testbench figure and are left out of the sum. The whole IP's figure is the analog power from vdd and vdd_quiet over the last five reference cycles of the lockstep run at typical, on the extracted core and bank. The logic's power comes from its OpenROAD flow (row power_logic).

<!-- generated: power -->

## Area

The drawn vco_core and cap_bank take their areas from their layouts in the sign-off run of signoff/vco.toml, and the logic takes its area from its OpenROAD flow. Every other block is an estimate from its schematic. Its capacitor plates (width times length of each cap_cmim) are counted at their own area, because large arrays such as the filter's C1 and the decoupling are mostly plate. Its other devices (width times length of each resistor and transistor channel, and the LEF size of each kit cell) are scaled by the ratio of layout area to device area found on the two drawn cells, which is given below the table. The estimate is coarse, because the drawn cells are an RF core and bank with wide rails and a guard ring, unlike the other blocks. The bandgap's npn13G2 devices and the estimated wire loads count no area, and the coil is a pi model with no area here.

<!-- generated: area -->

## Start-up

After rst_n is released the logic steps through its states on clk_logic.

| State | Outputs | Leaves when |
|---|---|---|
| RESET | en low, hold high, pump off, bias_settle high, preset codes | one cycle after the reset synchroniser releases |
| BIAS | en high, bias_settle high, preset codes loaded every cycle | BIAS_WAIT cycles, then CLOSE under the calibration bypass, else TRIM |
| TRIM | trim search, or the preset trim code in fallback mode | code found, or range exhausted (trim_fail, preset kept) |
| BAND | band search with vtune held at vpreset | code found, or the target outside the bank (band_fail, end code kept) |
| CLOSE | hold released and pump enabled on the same edge | CLOSE_CYCLES cycles |
| LOCKWAIT | phase_ok and the window comparators watched | LOCK_CYCLES consecutive cycles of phase_ok with vtune inside the window |
| LOCKED | locked high, phase_ok watched | LOSS_MISSES phase misses within LOSS_WINDOW_CYCLES cycles: loss of lock, counted, back to BAND |

In clk_logic cycles of 10 ns, the sequence from the release of rst_n takes 3 cycles for the reset synchroniser and RESET, BIAS_WAIT_CYCLES for BIAS, 2 + TRIM_BITS × TRIM_SETTLE_CYCLES for TRIM in trim mode (2 in fallback), 2 + BAND_COARSE_DECISIONS × (BAND_SETTLE_CYCLES + BAND_WINDOW_CYCLES + 1) + 2 × (BAND_SETTLE_CYCLES + BAND_FINE_WINDOW_CYCLES + 1) for BAND when the coarse search ends on the right code, and CLOSE_CYCLES for CLOSE. LOCKWAIT then lasts the loop's settling and at least LOCK_CYCLES + 1 cycles more. The trim search takes TRIM_SETTLE_CYCLES more when it reads low down to code 0, and the band search one more fine window for each code by which the coarse search ends off.

BIAS_WAIT must cover the bias block's start-up and the settling of both gate filters under their bypass. With the bias current applied at once, the tail's gate settles within 0.1 mV in 376 ns from en at typical, 450 ns at slow and 305 ns at fast (379 ns at slow and -40 C, 401 ns at fast and 125 C; benches/blocks/tail_filter_tb.sp, schematic, commit 953d468), so the default of 50 cycles leaves 50 ns of margin at slow, and shorter waits are not verified. At slow process, 1.14 V and -40 C the default wait does not cover the bias block's start-up. At the end of the default wait the pump's source and sink currents lie within 0.049 and 0.056 % of their settled values at typical, 0.008 and 0.079 % at slow and 0.001 % at fast (benches/blocks/cp_settle_tb.sp, rows cp_settle_source and cp_settle_sink); at fast and 125 C they lie 0.115 and 0.119 % off, outside the rows' 0.1 %, a crossing that the rows do not cover. Once the bypass opens, the tail's gate current through the filter's 1 Mohm moves the tail current by 0.4 to 3 % over the filter's 40 us time constant, while the trim and band searches run. The tail current's sensitivity to vdd_quiet has not been measured with this filter.

The logic package holds the default timings, in clk_logic cycles unless named otherwise.

<!-- generated: timings -->

The table below counts the cycles to the end of CLOSE from the logic package's timings, and gives the model's lock time from the release of rst_n until the phase error stays within 30 ps (rows lock_time_trimmed and lock_time_fallback). The band search's fine windows of 7.2 us, which resolve a quarter of the smallest band step, take most of it, against the stretch row's 8 us.

<!-- generated: startup -->

The logic bench runs the RTL around the same model, and its LOCKWAIT counts phase_ok from the lock detector's thresholds of about 100 ps rather than from 30 ps. Its cold starts in the same sign-off run took the times below from the release of the reset to LOCKED.

<!-- generated: logic_lock -->

CLOSE releases the hold and enables the pump on the same edge. This is safe because the pump keeps its mirrors running while pump_en is low and steers both currents into its dummy branch. The pump must not be enabled while the hold is closed, because the pfd then drives its average current through the hold switch and moves vtune away from vpreset.

## Calibration

### Trimmed and fallback modes

In trim mode (CONTROL bit 0 low, the reset value) TRIM runs a 5-bit successive approximation on trim_high, starting from code 16. A bit is kept while the comparator reports the tank common mode above half the tail voltage, so the search ends on the highest code whose error is still positive, and the sense offset of half a step centres the residual on zero. Each decision comes TRIM_SETTLE cycles after the code change, and the comparator result read then comes from the strobe one cycle earlier. The search sets trim_fail and keeps the preset code when it ends on code 31 with the error still positive, or when code 0 also reads low. In fallback mode (CONTROL bit 0 high) TRIM loads TRIM_PRESET in one cycle and sets no flag. The two modes are compared by rows jitter_trimmed and jitter_fallback and by the stretch rows of lock time and phase noise. The document "Trimmed against fallback" sets both modes side by side at every corner on the same sign-off run (tank common-mode error, phase noise, integrated jitter, lock time and deterministic jitter), with the phase noise by source.

### Band search

The band search counts tap100m in its own clock domain with a 12-bit Gray counter, which reaches clk_logic through a two-flop synchroniser. At 6.4 GHz one tap count arrives in each clk_logic cycle, so a window of W cycles expects exactly W counts. The search makes four coarse successive-approximation decisions over windows of BAND_WINDOW × 8 cycles, keeping a bit while the count still reaches the target. It then measures the result code and the code above it over windows of FINE_WINDOW × 8 cycles, which resolve 8.9 MHz at the defaults. When both lie on one side of the target it walks one code at a time until two adjacent codes straddle it, and keeps the nearer of the two. band_fail is set, with the end code kept, when code 0 counts more than one count below the target or code 15 more than one count above it. Every window starts BAND_SETTLE_CYCLES after a band change.

In LOCKWAIT, vtune held outside the window for VTUNE_OUT_CYCLES cycles (2 us) steps the band one code towards it, and a step beyond code 0 or 15 sets band_fail. In LOCKED, vtune outside the window sets the vtune warning in STATUS and changes neither the band nor the loop, because a locked loop that tracks a temperature drift may move vtune out of the window while its phase stays right.

### Band override and calibration bypass

With CONTROL bit 2 set, BAND_FORCE replaces both the band search and the band steps. With CONTROL bit 1 set, the sequencer goes from BIAS straight to CLOSE with TRIM_PRESET and BAND_PRESET, for parts calibrated once in production, and a loss of lock under the bypass loads the preset band again.

### Restart

A write of 1 to CONTROL bit 3 returns the sequencer to BIAS from any state, with the hold closed and the pump off, and leaves every register as written. The mode bit and the preset codes act only in BIAS and TRIM, so a change to them takes effect on the next restart. The bit acts on the write and reads as 0. BIAS_WAIT is compared on every cycle, so a shorter wait written during BIAS ends the state on the next edge.

## Registers

The register block is a synchronous write and read port on clk_logic. A write takes reg_wdata at reg_addr on a rising edge with reg_write high, and reg_rdata gives the register at reg_addr one cycle later. Bits not listed read as 0, addresses 0xD to 0xF read as 0, and writes to read-only registers are ignored. Every register is set to its reset value while rst_n is low.

<!-- generated: registers -->

## Sign-off

Every check of the two sign-off runs is listed below. A check is open when everything that failed in it stands on the pending list, and n/a when it has nothing to judge in this design. The faults check plants each of the project's faults in a copy of the design and passes when the fault is caught.

<!-- generated: checks -->

## Plots

![Tuning curves at typical](plots/tuning_typical.png)

The tuning curves at typical come from `make tuning CORNER=typical`, on the schematic oscillator.

![Loop settling at typical](plots/lock_typical.png)

The settling plot is drawn by `python3 -m scripts.plot_lock` from the run folder of `signoff sim signoff/pll.toml loop --corner typical`, on schematic cells with the behavioural oscillator and dividers.

![Phase noise by source](plots/phase_noise_by_source.png)

The phase noise by source is an estimate from simulated sensitivities and device noise.

![vco_core layout](plots/vco_core_layout.png)

![cap_bank layout](plots/cap_bank_layout.png)

![Logic layout](plots/pll_logic_layout.png)

The layouts of vco_core and cap_bank are drawn by the project's layout script and checked by DRC, LVS and extraction in the sign-off run of signoff/vco.toml. The logic is the routed block of its OpenROAD flow.
