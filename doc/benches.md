# Benches

The rows of the specification are measured by the benches of signoff/pll.toml and signoff/vco.toml, each at every corner. Block testbenches (benches/blocks/) are plain ngspice decks. The benches below are Python commands that write their decks, run ngspice and print figures.

## Loop bench

The loop bench (`python3 -m fabclk.loop`, bench loop in signoff/pll.toml) settles the closed loop with the oscillator and the dividers behavioural and every other block as transistors. The specification allows this split because the settling run on the whole transistor deck takes more than 30 minutes a corner (design note "Loop bench: settling run with a behavioural oscillator and dividers"); the lockstep bench holds the ten reference cycles on transistors alone. The loop and lockstep benches run one plain whole deck, benches/pll/pll_tb.sp (supplies and grounds through the package, the pll instance, the logic's and the fabric's loads, the tank's start and the transient), into which fabclk/deck.py writes the header, the netlist, the levels and a `.param vdd` line, and each run's reference, preset, logic drive, start state, probes, stop time and step limit. The run's values go in as text, not as `.param` values, because ngspice reads a `.param` back from 16 digits, which moves about one value in five in its last bit. The pll level of the settling run is written from blocks/pll.sp by fabclk/deck.py, with the oscillator level, div_cml2, cml2cmos, outbuf and div16 replaced by one phase integrator (behavioural/oscillator_feedback.sp). That block integrates f(vtune) / 32 as the phase of fb, drives fb_div through a copy of the last divider flop's output inverter, and loads vtune with the oscillator core switched off (the varactor and its 3.75 pF RF bypass). The bias, refbuf, pfd, lock_sense, cp, lpf, comparators, tap and logic-clock flops, kit buffer cells, estimated wire loads and decoupling are transistors, and every supply and ground pin comes through 0.3 ohm and 0.5 nH. Band and trim sit at the corner's preset codes (band 8 at typical and fast, band 7 at slow, trim 16), driven from sources through 100 ohm. Every transient starts from the bias's own operating point as .nodeset hints, and in the runs below every one converged on KLU, typical included.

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

![Loop settling at typical](plots/lock_typical.png)

![Tuning curves at typical](plots/tuning_typical.png)

The lock plot is drawn by `python3 -m scripts.plot_lock RUN_DIR PNG TITLE` from the run folder of `signoff sim signoff/pll.toml loop --corner typical` (schematic with a behavioural oscillator and dividers); the tuning curves come from `make tuning CORNER=typical` (scripts/tuning_curves.py, schematic).

## Model bench

The model bench (`python3 -m fabclk.loop --stage model`, bench model in signoff/pll.toml) fits the behavioural model of fabclk/model.py to the blocks on transistors at the corner and compares the model's settling with the loop bench's. It measures the filter's small-signal response, the pump's pulses, the oscillator's gain points and the lock search, and it takes its trimmed code and its oscillator noise from the shared oscillator-noise run of the phase-noise bench below. The bias currents, the pumps' currents and noise at five vctrl points and the filter's impedances come from one plain deck (benches/model/small_signal_tb.sp), into which the script writes only the header and the netlist. The pump's pulses come from a second one (benches/model/pump_pulses_tb.sp), into which it also writes a `.param` line (stop time and measured cycles), the feedback clock at the run's skew, vctrl held at the lock point and the bias hints. The jitter rows are estimates from the model's noise sources, with the oscillator's share at the preset band and the window centre (signoff/pending, model-oscillator-point).

## Pump bench

The pump bench (`python3 -m fabclk.pump`, bench pump in signoff/pll.toml) closes the pfd, the pump and the filter around a behavioural oscillator and divider. It first runs three copies of the transistor oscillator (bias, core, bank, coil and sense, with the CML divider as load) for 6 ns at the corner's preset band and trim, at vtune 50 mV apart about a point 45 mV below the loop bench's preset, and fits a quadratic through their frequencies. The behavioural oscillator follows that curve, so the loop locks where the transistor oscillator gives 6.4 GHz, with the gain it has there. The oscillator run also gives the tank common mode, at which the filter's varactor load (the oscillator core with its tail off) has its tank held.

The reference reaches the pfd through refbuf, and the behavioural divider's output through the kit buffer that drives fb at the pll level. As at the pll level, the logic clock's flop takes ref through a kit buffer and the tap flop takes the divider's output through another. The lock detector's input stages load the pfd's pins (its two delay lines on ref and fb, its NOR on up and dn, and its falling-edge inverter on ref), but not its flops, which sit behind the delay lines and would double the deck's cost. A mismatch sample (mismatch models in $SIGNOFF_HEADER) skips the oscillator run and closes the loop around a straight-line oscillator that gives 6.4 GHz 45 mV below the corner's preset vtune (0.525, 0.555 and 0.575 V at typical, slow and fast), since the static offset does not depend on the oscillator's gain. `--open-loop` replaces the closed loop by the open-loop zero-charge skew, with vctrl held at the lock point by a voltage source and the feedback edge moving 3 ps a cycle, which is quicker while designing, and `--taps` runs the tap deck below alone.

In the linear model of the loop (600 uA, 4.5 kohm, 84 pF, 160 MHz/V) the slower closed-loop pole has a time constant of about 280 ns, or 56 reference cycles, so a run must start close to its own settled offset. Each run, nominal or sample, therefore closes the loop three times at 50 ps a step at most. Two pilot runs of 8 cycles estimate the settled offset from the last four cycles, as the phase error less its distance from the offset, which is the mean drop across R1 times the period over the pump current times R1 (2.7 V). The first pilot starts from the corner's nominal reference placement and the second from the first one's estimate, because an estimate from a start far off lies short of the offset. The measured run of 24 cycles has its reference moved by the second estimate's (pilot_offset_ps) distance from the pilot's first error, and its last 20 cycles give the offset and the spur. Its first error lands within about 2.5 ps of the estimate, not exactly on it, because the behavioural feedback edge moves by up to 1.5 ps with the placement of the time steps. The pfd's dynamic flop nodes start as they sit in lock, since the operating point leaves them mid-rail. The pump's dummy node is left to the operating point, because an .ic on it saturates the dummy buffer's output stage, and the stage's recovery kicks vtune and misleads the pilots (design note "Pump: static phase at the window taps").

Every run, nominal or sample, then reads the pump's balance at the two taps of the vtune window, where the loop may also settle. A deck of its own holds vctrl by a voltage source at 7/24 and 16/24 of the supply in turn, each from its own operating point on the same circuit, so on the same mismatch. The feedback edge comes from a PWL source through 50 ohm and the kit buffer, four reference cycles at one skew and three more 20 ps later, and the net charge into vctrl over the last two cycles at each skew gives two points, whose line crosses zero charge at the static phase. The reference is placed so that the two skews lie about -15 and +5 ps. The run allows 200 ps a step with trtol = 1, which agrees with a 10 ps step limit within 0.7 ps and takes about a third of its time points.

| Figure | Meaning |
|---|---|
| spur_dbc | reference sideband at 6.4 GHz, 20 log10(abs(Kvco) A1 / 2 fref), with A1 the fref component of vtune over the last 20 whole reference cycles |
| static_phase_error_ps | magnitude of the mean feedback-minus-reference error over the last 20 reference cycles |
| offset_ps, offset_drift_ps | that mean with its sign, and its drift as in the loop bench |
| pilot_offset_ps | the second pilot's estimate of the settled offset, at which the measured run starts |
| kvco_mhz_per_v, lock_vtune_v, tank_common_v | the oscillator's gain and lock point from the transistor run, and its tank common mode |
| zero_charge_skew_ps | with `--open-loop`, the skew at which the pump's net charge a cycle is zero |
| tap_low_offset_ps, tap_high_offset_ps | zero-charge skew (feedback minus reference) with vctrl at the lower and upper window tap |
| tap_low_pump_current_ua, tap_high_pump_current_ua | the slope of that line, net charge a second of skew |
| static_phase_error_taps_ps | the larger magnitude of the two, row static_phase_error_taps |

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

The tap deck and the closed loop read as follows in the clean-clone CI run at 3d18977, with the two-stage dummy buffer (schematic pfd and pump; the nominal closed loop around the fit to the extracted oscillator).

| Pump bench figure, 3d18977 | typical | slow | fast |
|---|---|---|---|
| lock_vtune_v | 0.459 | 0.493 | 0.297 |
| offset_ps, nominal | -1.9 | -4.4 | -2.4 |
| offset_ps over ten mismatch samples | -7.4 to +7.2 | -13.1 to +4.8 | -5.6 to +7.3 |
| spur_dbc | -82.7 | -82.5 | -85.3 |
| tap_low_offset_ps and tap_high_offset_ps, nominal | -4.1 and -3.7 | +1.8 and -6.2 | -4.7 and +1.4 |
| tap_low_offset_ps over ten samples | -9.6 to +2.7 | -6.5 to +7.1 | -9.7 to +2.1 |
| tap_high_offset_ps over ten samples | -9.8 to +2.8 | -14.2 to -0.6 | -4.0 to +7.0 |
| charge slope at the taps, nominal (uA) | 829 and 888 | 732 and 704 | 962 and 1024 |

The table predates the pilot runs. With them, `signoff sim` at typical (extracted core and bank, ten samples) gave a nominal offset of +1.7 ps, offsets of -11.7 to +6.8 ps over the ten samples and a spur of -80.8 dBc. The nominal run took 7,759 time steps (1,930 of them in the oscillator run) and each sample 5,649 to 5,723, against 24,913 and about 14,200 with the single runs of 160 and 100 cycles.

## Phase-noise bench

The phase-noise bench (`python3 -m fabclk.phase_noise`, bench phase_noise in signoff/pll.toml) estimates the free-running oscillator's phase noise at the trimmed and the preset code, at the preset band and the window centre. A trim balance reads the tank common-mode error and the frequency at five codes. A transient of charge kicks at each code gives the harmonics of the impulse sensitivity and the cycle's bias points, a pushing run gives its means, and a .noise run at each bias point (benches/oscillator/bias_points_tb.sp, one ngspice of about 280 MB a point) gives every device's noise. The trim balance, the kicks and the pushing run are transients of one plain deck (benches/oscillator/free_run_tb.sp), into which the script writes the header, the netlist, a `.param` line (stop time and step limit) and the code, vtune, kick and pushing sources of each run. The means set the level, and the harmonics move it by less than 0.01 dB, so the kick run is kept short. Two further runs at the window's taps give the tail's pushing there, and a 0 V source in the oscillator's supply (vsense_vco) gives the oscillator's power for its figure of merit. The bench prints the pushing in MHz/mA at the trimmed and preset codes and at the taps, the swing, the power, the figure of merit at 1 MHz and the tank's Leeson limit at 100 kHz and 1 MHz at the same swing, with Q taken as 9, since no bench measures the tank's Q in place.

These runs (fabclk/oscillator_noise.py) are made once a corner and shared with the model bench, which takes its trimmed code and its oscillator noise from them. Whichever bench reaches them first computes them under a file lock in build/oscillator_noise/, and the other reads the stored result. Each bench prints a note naming the run folder that computed them (design note "Oscillator noise: one run a corner for the model and phase_noise benches").

| Run | Steps a cycle | Length a code | Time points at typical |
|---|---|---|---|
| trim balance | 50 | 8 ns, then 6 ns a code (five codes, one run) | 10,274 |
| charge kicks | 50 | 9 ns settling, 20 kicks 5 cycles apart, 3 ns after | 18,624 |
| pushing | 36 | 9 ns settling, then +50 and -50 uA at tankp and at the tail node, 9 ns each | 20,813 |
| pushing at the taps | 36 | one run a window tap at the trimmed code: 27 ns settling, then +50 and -50 uA at the tail node, 9 ns each | about 20,800 for the two |
| device noise | | 8 bias points, one run each, 3 held nodes | |

The time points come from `signoff sim` at typical with the present settings (extracted core and bank), which printed -62.53 dBc/Hz trimmed and -62.47 dBc/Hz at the preset code at 100 kHz, both 0.06 dB below the run at 854b3aa with the kicks 8 cycles apart at 100 steps a cycle and the pushing run at 50. The kick fit's own means (isf_tank_kick_mean and isf_tail_kick_mean) are not used and depend strongly on the record, because the kick spacing is shorter than the slow recovery (design note "Model: the slow recovery of the kick fit sets the flicker estimate").

## Bands bench

The bands bench (`python3 -m fabclk.bands`, bench bands in signoff/pll.toml, deck benches/bands/oscillator_tb.sp) free-runs the oscillator core, bank, coil and tail filter through the loop filter with its hold switch closed to vpreset. It first finds the trim code at band 8 and mid-window, then runs every band code at four vtune presets (0.30 V, both window taps and 0.85 V), and then seven points in the band that holds 6.4 GHz nearest mid-window, 25 mV either side of each tap and of mid-window.

| Figure | Points read |
|---|---|
| cover_low_ghz, cover_high_ghz, overlap_min_pct, span_min_mhz, step_max_mhz | every band at 0.30 and 0.85 V |
| overlap_window_min_pct | every band at both taps, 10 mV inside them |
| band_6g4, vtune_6g4_v | every point of every band |
| kvco_low_tap, kvco_mid, kvco_high_tap, kvco_tap_spread | the 6.4 GHz band's seven points |
| ripple_2f_mv, vcm_ripple_2f_mv, freq_6g4_ghz, swing_6g4_vpp, tail_6g4_v | the 6.4 GHz point of that band |

Each point is one transient (5 ns in the band run, read over its last 1.5 ns, and 10 ns in the gain run, read over its last 2 ns). Its kick is split evenly about the tank common mode of the point before (vcm0, tail0 and vhalf0 set by alterparam from the previous run's means), so the varactor gates and the bank's bottom plates start near their running state. The first band point is run twice and the first run dropped. A point fails unless the window before its read window gives the same frequency within 0.5 MHz, and the bench prints the largest difference as drift_max_mhz. Stepping vtune within one run was measured and not kept, because the filter's zero takes about 0.5 us to follow a preset step (design note "Bands bench: start state of the free runs").

## Lock sense testbench

The lock sense testbench (benches/blocks/lock_sense_tb.sp, bench lock_sense) drives the lock detector, the pfd and the pump through 50 ohm sources with 100 ps reference and 20 ps feedback edges. An alignment transient reads the first edge on each clock pin, then three cases of three reference cycles each (1 ns lag, 1 ns lead and aligned) read phase_ok 1 ns after the third falling reference edge for rows lock_sense_lag, lock_sense_lead and lock_sense_aligned. The threshold search that gives the logic's lead and lag thresholds is a deck of its own (benches/blocks/lock_sense_threshold_tb.sp) and is not part of sign-off (design note "Lock sense bench time").

## Lockstep bench

The lockstep bench (`python3 -m fabclk.lockstep`, bench lockstep in signoff/pll.toml) runs the whole transistor deck (benches/pll/pll_tb.sp, written in by fabclk/deck.py) for ten reference cycles started in lock. It builds the start state on transistors at the corner in four steps.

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

The bench runs in the trimmed mode, at the trim code that the oscillator's own trim balance finds at the corner's preset band (18, 23 and 18 at typical, slow and fast), and `make lockstep-fallback CORNER=...` runs it at the preset code 16 for the two-mode comparison (design note "Lockstep bench: trimmed and fallback modes"). Every run starts from one set state, with no operating-point search. The transient operating point is solved on KLU with the bias block's hints as .nodeset and .ic values on the inner nodes of div_cml2, cml2cmos, outbuf's divider, the TSPC stages of div16, the tap and logic-clock flops and the lock detector's flops, all released at the first time point. At DC those stages would sit on balanced latches or nodes that only leakage defines, which is why the plain operating point failed. outbuf's divider starts in the parity in which clk1g6 rises just before each feedback edge, which gives the larger static phase at typical (signoff/pending, divider-parity). A failed operating point stops the bench (design note "Lockstep bench: the whole deck's operating point at typical", attempt 7).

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
