Design review
=============

The architecture (Fabric-clock PLL architecture) was reviewed before design work
started, against the requirements alone, and fixed wherever a fault could be shown.
A second reading of the architecture added four cases about lock detection, the
vtune window and the register block. A review of the loop on transistors and of the first layout
added repairs 3.1 to 3.9, each found in the landed netlists, layouts and waveforms. A review of
the extracted loop gave findings 5.1 to 5.9, of which the table holds those acted on so far, and a
review of the first tail filter, which answered 5.1 in part, gave 6.1 to 6.3, and a case at the
vtune window's taps gave 7.1. This table keeps every finding
with the test or run that covers it. A run that is not built yet is named here and listed in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 4 MHz crossover with a zero at fc/5 and poles at 5fc and 16fc gives a
       closed-loop bandwidth of 1.55 fc, about 6 MHz, outside the 3-5 MHz row.
     - high
     - Crossover of 2.6 MHz (Icp 200 uA, R 12.5 kohm, C1 24 pF, C2 1 pF, third pole
       42 MHz) for 4.1 MHz closed-loop bandwidth and 64 degrees of margin. The
       filter block uses these values.
     - row bandwidth at every corner and a model unit test with a known
       closed-loop bandwidth (tests/test_model.py)
   * - 2
     - With beta-multiplier currents, Icp times R moves by 1.7 or more between the
       fast and slow corners, which alone breaks the bandwidth window. The
       oscillator tail grows by up to 57 % at slow.
     - high
     - The bias forces an npn13G2 bandgap voltage across an rppd of the filter
       resistor's width, and that current feeds the pump and the oscillator tail.
     - bias testbench printing Icp times R at every corner (benches/blocks/bias_tb.sp);
       row bandwidth at slow and fast (model bench)
   * - 3
     - One tap100m count in 1 us is 64 MHz, more than a band step, so the search can
       end one band off and a count-based lock watch can pass a slipping loop.
     - high
     - Quarter-step last decisions, the nearer straddling band kept, vtune window
       comparators after closing, lock from phase (lock_sense, 64 cycles), band_fail
       at codes 0 and 15.
     - logic bench cases one band off at each end, stuck at a rail and target
       outside the bank (row logic_bench); row lock_corners
   * - 4
     - The top band sat about 12 MHz under 6.55 GHz at slow once extraction and the
       trim capacitance are counted, and the worst overlap fell to 29 %.
     - high
     - Typical band plan of 5.95-6.95 GHz in 62 MHz steps with spans of at least
       120 MHz, with the trim capacitance and a 2 % extraction allowance in the
       budget.
     - rows band_cover_low, band_cover_high and band_overlap at every corner; the
       bands bench also prints coverage at the preset trim code;
       tuning curves at typical from scripts/tuning_curves.py
   * - 5
     - Kit flip-flops give 0.5-0.8 ns of UP and DN overlap, so 5 % pump mismatch
       gives about 40 ps of static phase error at slow against the 30 ps row.
     - high
     - Transistor-level fast-reset flip-flops with a NAND and a delay, about 150 ps
       of overlap at slow and no dead zone; cascoded pump with at most 3 % mismatch;
       the model takes the pump bench's static offset as its final value.
     - pfd testbench printing overlap and dead-zone gain at every corner
       (benches/blocks/pfd_tb.sp); row static_phase_error (pump bench);
       row model_agreement
   * - 6
     - Binary width segments give uneven Vgs steps, and a one-step residual plus
       comparator offset and ripple reaches 20-25 mV against the 20 mV row.
     - medium
     - A main NMOS pair balanced at typical and five binary segments sized from the
       measured untrimmed spread plus 50 %, largest step at most 8 mV, vhalf offset
       by half a step.
     - the trim spread run (make trim-spread, recorded in doc/trim_spread.md); row
       trim_common_mode (trim bench)
   * - 7
     - The CPU budget counted only the settling run, and the other benches add about
       29 settling runs of CPU, past the CI limit.
     - high
     - Every bench budgeted as steps times devices times runs, and the settling run's
       cost measured on the first landing.
     - CPU table in the README; wall time printed by .ci/run
   * - 8
     - Reading deterministic jitter over cycles 6 to 10 leaves any start error in the
       figure, so a start state fitted from a behavioural model gives about 10 ps.
     - high
     - The lockstep start state is built on transistors at the same corner, and the
       bench fails when its initial phase or slope is beyond 0.5 ps or 20 ppm.
     - rows deterministic_jitter and lock_count_sign (lockstep bench)
   * - 9
     - The oscillator was kept current-limited with a beta-multiplier tail, which
       grows by up to 57 % at slow and asks for more swing than the tail node leaves.
     - medium
     - The tail current comes from the V/R reference, and the swing is budgeted at
       slow.
     - oscillator testbench printing swing and tail voltage (benches/blocks/vco_tb.sp);
       swing, headroom and start-up gain at every corner and crossing (not built yet)
   * - 2.1
     - lock_sense sampled UP or DN only 300 ps after the reference edge. A feedback
       edge that leads by 1 ns has DN and UP both reset by then, so a leading
       feedback clock always reads as phase-ok.
     - high
     - lock_sense also takes the feedback clock and samples a second time 300 ps
       after the feedback edge; phase_ok needs both samples low.
     - rows lock_sense_lag, lock_sense_lead and lock_sense_aligned at every corner
       (benches/blocks/lock_sense_tb.sp, with the real pfd); the logic's miss count
       (row logic_bench)
   * - 2.2
     - A 0.45-0.75 V window covers 53 MHz at the lowest permitted Kvco, less than the
       62 MHz band step, so a die midway between two bands steps up and down for ever.
     - high
     - The filter's window taps sit at 0.35 and 0.80 V. The bands bench must check
       adjacent-band overlap inside the actual window with tap and comparator error.
     - row vtune_window, at least 0.4 V between the taps at every corner
       (benches/blocks/lpf_tb.sp); row band_overlap_window (bands bench, the
       window narrowed by 10 mV at each end for the comparator offset)
   * - 2.3
     - LOCKED counted vtune outside the window as a miss, so a small temperature
       drift that the loop tracks correctly would drop the fabric clock and search
       the bands again.
     - medium
     - LOCKED counts only phase misses as loss of lock; vtune outside the window is a
       status warning.
     - logic bench case with a 29 mV vtune drift out of the window while locked (row
       logic_bench)
   * - 2.4
     - The mode bit and preset code act only in TRIM, 0.5 us after reset, and a reset
       clears them again, so fallback mode cannot be chosen after start-up.
     - medium
     - A restart bit returns the sequencer to BIAS, with hold high and the pump off,
       and keeps the registers; mode and preset changes take effect on restart.
     - logic bench case writing fallback mode after lock and restarting (row
       logic_bench)
   * - 3.1
     - Every block sat on one vdd with about 55 pF of undamped decoupling behind the
       0.5 nH lead, and the 100 and 200 MHz switching kept it ringing near 0.9 GHz.
       The clk1g6 edges wandered 3.8 ps peak to peak at typical, and the reference
       edge alternated by 1.4 ps because the divide-by-2 flop loaded it every other
       cycle. vss was an ideal ground in every whole-deck bench.
     - high
     - Two supply domains with their own pins: the quiet one holds the bias,
       oscillator, filter, CML divider, converter, output buffer and the buffers that
       drive the codes; the switching one holds the PFD, pump, dividers, lock sense
       and comparators. Each has 30 pF of decoupling behind about 5 ohm, near the
       characteristic impedance against its two leads. The reference is buffered
       before the divide-by-2 flop, every supply and ground pin has 0.3 ohm and
       0.5 nH in the whole-deck benches, and the block benches of the clock path run
       on the quiet domain's arrangement.
     - rows deterministic_jitter and quiet_supply_ripple (lockstep bench, limit
       0.3 ps over the measured -0.646 ps/mV of benches/blocks/clock_path_tb.sp);
       doc/notes/pll-supply-ring.md
   * - 3.2
     - The first varactor's C-V transition sat near the top of the window, so Kvco
       ran from about -30 to -300 MHz/V between the taps and the closed-loop
       bandwidth from 0.8 to 5.5 MHz with the loop's lock point.
     - high
     - The varactor gates are AC-coupled and biased in two staggered sections (at vss
       and at 0.4965 vdd), which centres the gain in the window. The loop is centred
       at 3.9 MHz on the measured gain with a 600 uA pump, R1 4.5 kohm and C1 84 pF,
       since the oscillator's RF bypass adds to C2 and left no 200 uA loop with
       55 degrees of margin (doc/notes/model-filter-bypass.md).
     - row kvco_tap_spread (bands bench, at most 15 %); rows bandwidth_at_taps_min,
       bandwidth_at_taps_max and phase_margin_at_taps (model bench)
   * - 3.3
     - vtune had no RF bypass, so the varactors' 2f current left about 46 mV peak to
       peak at 12.8 GHz on vtune, and the whole deck's gain differed from the
       oscillator bench's.
     - high
     - A 3.75 pF cap_cmim beside the varactors, which is also the third pole's
       capacitor; R3 rescaled for 42 MHz; the oscillator benches drive vtune through
       the real filter and average vtune over whole cycles.
     - row vtune_ripple_2f (bands bench, at most 5 mV); Kvco of the bands and loop
       benches compared
   * - 3.4
     - The settling run started with the feedback leading and ended on a crossing of
       its tail. With the reference leading, the undershoot added to a static offset
       of -8 to -15 ps and read 22.9 ps at typical and 36.5 ps at slow, and the last
       20 cycles still drifted by 5 to 10 ps.
     - high
     - The pump's switch drivers are mirror images with equal input load, which
       moves the open-loop offset to -5.0, -9.9 and -0.5 ps at typical, slow and
       fast. C1 and R1 were rescaled for a smaller tail. The settling run starts
       with the reference leading by 100 ps, runs 300 ns from a preset solved
       within 30 ppm, and reports the mean and drift of its last 20 cycles.
     - rows lock_typical, lock_corners and lock_drift (loop bench, reference
       leading at every corner); row static_phase_error (pump bench, ten mismatch
       samples)
   * - 3.5
     - The trim range was sized at the three corners only.
     - medium
     - The oscillator was run at the crossings and the trim segments resized.
     - crossings run (`make crossings-vco`), recorded in doc/crossings.md
   * - 3.6
     - CI took 47 minutes on a clean clone, the typical settling run alone 2,428 s
       of CPU, and the README's CPU table mixed two ngspice builds.
     - high
     - Every whole-deck transient runs with KLU from the deck's own plain
       operating point as .nodeset hints, the oscillator benches run fewer and
       shorter points, and every CPU figure comes from the ngspice on PATH that
       .ci/run checks. The loop bench at typical read 27.1445 ps on KLU and
       27.1428 ps on the default solver, at 12.3 and 26.5 ms a step.
     - wall time and sign-off CPU printed by .ci/run; the README's CPU table from
       the clean-clone run; doc/notes/loop-klu-operating-point.md
   * - 3.7
     - CI ran past its two hours. The lockstep bench searched its start state with
       nine whole-deck runs (2 h 13 min at slow), the transistor settling run took
       over 30 minutes a corner, the trim bench's 14.8 ns sense filter stretched
       every sample to 93,000 steps, and at typical the whole deck's operating
       point failed on KLU, so its runs fell back to the default solver.
     - high
     - The whole deck's operating point takes every node of the pll level and its
       blocks as hints. The settling run uses the behavioural oscillator and
       dividers that the specification allows, fitted at the corner, and the
       lockstep bench keeps the ten cycles on transistors with a shorter search
       at 50 and 64 steps a cycle. The trim sense legs are 26 kohm (1.8 ns).
     - wall time and sign-off CPU printed by .ci/run; doc/notes/loop-klu-operating-point.md,
       loop-behavioural-settling.md, lockstep-start-state.md and
       trim-sense-time-constant.md
   * - 3.8
     - The sequencer opens the hold and enables the pump on one clk_logic edge, so
       pump_en reaches the pump while the first pfd pulse runs. In the settling
       run at slow that pulse nets +41 fC, the wrong way, and the model's
       phase-step response misses the transistor loop's by 26.1 %.
     - medium
     - Not fixed yet. Raising pump_en one clk_logic cycle before the hold opens
       read 15.5 % at slow in a trial run of the loop bench. With the core and
       bank extracted the row reads 11.5, 12.5 and 19.1 % at typical, slow and
       fast and is met, but the first pulse still runs the wrong way.
     - row model_agreement; doc/notes/loop-release-kick.md
   * - 3.9
     - The band plan left 2 % of the tank capacitance for extraction and 8 fF of
       estimated wire on each tank node. The drawn core and bank add about
       127 fF to each tank node, every band fell by 220 to 470 MHz, the top band
       reached 6.36 GHz at slow, and the loop's presets no longer held 6.4 GHz.
     - high
     - The bank's fixed capacitor is 38 fF instead of 88 fF, the vco level keeps
       4 fF of wire for the sense and divider taps, and the loop's presets and
       the model's preset bands come from the extracted curves. The extracted
       oscillator's gain at the taps is 23 to 26 % below the schematic's, so the
       bandwidth fell to 3.3 MHz (3.1 MHz at the taps).
     - rows band_cover_low, band_cover_high, bandwidth_at_taps_min and
       core_cover_margin (signoff/vco.toml) on the extracted cells;
       doc/extraction.md and doc/notes/layout-band-recentre.md
   * - 5.1
     - The oscillator's estimated phase noise is about -86 dBc/Hz at 1 MHz, some
       30 dB above its tank's limit, because the bias block's noise reaches the
       tail through the unfiltered 15:1 mirror and a pushing of about
       126 MHz/mA. Row jitter_trimmed reads 1.76, 1.48 and 1.90 ps at typical,
       slow and fast against 1.5 ps.
     - high
     - In part. The tail's gate is behind 1 Mohm of rhigh and 34 pF, with the
       tail's own 6 pF a corner near 3.6 kHz and 0.5 nV/rtHz of the filter's
       own at 1 MHz, shorted while bias_settle is high (cell tail_filter, drawn
       beside the core). The tail is 1500/0.52 um for 6 dB less flicker than at
       0.26 um, and section a's gate resistors are 4 kohm. A tail capacitor of 1
       to 10 pF took only 0.2 to 0.4 dB and slowed the tail node's settling
       after a band step beyond the band search's windows at slow, so none is
       fitted. jitter_trimmed reads 0.317, 0.331 and 0.308 ps at typical, slow
       and fast, and the phase_noise bench -79.5, -82.0 and -76.8 dBc/Hz at
       100 kHz and -109.8, -110.2 and -109.1 dBc/Hz at 1 MHz, a figure of merit
       of 181.3 to 184.0 dB (clean-clone CI run at b0786e0). The filter's
       resistor and the tail device still reach the phase through the pairs'
       pushing, so rows phase_noise_100khz and phase_noise_1mhz stay on the
       pending list with their attempts.
     - rows phase_noise_100khz and phase_noise_1mhz, jitter_trimmed and
       jitter_fallback at every corner; benches/blocks/tail_filter_tb.sp; the
       datasheet's table of the estimate beside the tank's Leeson limit; design
       note "Oscillator: frequency pushing by the tail current and the noise it
       carries"
   * - 5.2
     - The pump's in-band noise is about -105 dBc/Hz at 6.4 GHz, about 0.4 ps
       alone and 16 dB above its output devices' own thermal noise, because the
       bias block's noise and the references' own reach the output through the
       24:1 mirrors.
     - medium
     - While up and dn are both on in lock, the noise at ib_cp reaches both
       outputs alike and cancels, and the sink reference's own noise did not,
       so the sink reference runs eight units at 200 uA into a 3:1 mirror. The
       source mirror and the sink reference share a gate behind 30 kohm of
       rhigh, a corner near 500 kHz, since the gates' tunnelling current rules
       out a larger resistor, shorted while bias_settle is high. A kick starts
       the cascode bias, which also balanced with no current. The pump's noise
       at 1 MHz fell from 99.5 to 35.7 pA/rtHz on the small-signal deck
       (schematic), and its share of jitter_trimmed reads 0.125, 0.156 and
       0.099 ps at typical, slow and fast (clean-clone CI run at b0786e0).
     - rows cp_settle_source and cp_settle_sink; the model bench's jitter by
       source in the datasheet; the logic bench's check that pump_en stays low
       while bias_settle is high; design note "Pump: noise of the mirror
       references, the gate filter and the start-up"
   * - 5.3
     - The symmetry trim nulls the DC of the impulse sensitivity for noise at
       the tank, while the close-in noise comes through the pushing, whose null
       lies elsewhere, so the stretch row phase_noise_trim_gain reads 0.04 to
       0.06 dB.
     - medium
     - The phase_noise bench prints the pushing at the trimmed and preset codes
       and at both window taps. Free runs showed that the pushing follows the
       swing through the pairs' capacitance. It stays within 1 % with fixed
       capacitors in place of the varactors and moves by under 4 % with section
       b's bias 150 mV either side of its knee, so the varactor's bias was left
       where it is. With the bias block's noise cut from the tail, the trim's
       gain reads 0.12, 0.27 and 0.12 dB at typical, slow and fast (clean-clone
       CI run at b0786e0), since the filter's and the tail's noise reach the
       phase through a pushing that the trim hardly changes (-119.9 and
       -121.9 MHz/mA at the trimmed and preset codes at typical).
     - figures pushing_trimmed_mhz_per_ma, pushing_preset_mhz_per_ma,
       pushing_lower_tap_mhz_per_ma and pushing_upper_tap_mhz_per_ma of the
       phase_noise bench; stretch row phase_noise_trim_gain; the same design
       note
   * - 5.8
     - CI took 6,983 to 7,442 s on 8 cores against CI's 7,200 s and the plan's
       2,700 s, and 35,000 to 39,000 s of CPU against 12,000 s. Magic gives
       every finger its own transistor, the fault lpf_r1_short reran the model
       bench at every corner, the phase_noise bench repeated the model bench's
       oscillator decks, and the lockstep bench's first operating point at
       typical took 58 to 90 minutes through its seed list.
     - high
     - Merged extracted netlists (layout/merge_extracted.py, within 3e-5 % of
       Magic's on the core bench), lpf_r1_short caught by the own row lpf_zero
       of the lpf deck, one oscillator-noise run a corner shared by the model
       and phase_noise benches, a set start state for every lockstep run,
       band points started from the point before, and the lockstep bench's
       slow and fast coarse runs started from stored points. The clean-clone
       CI run at 60f0cf5 took 1,693 s of wall time and 190.0 CPU-minutes.
       The lockstep, loop and trim benches stay over their own CPU targets
       (signoff/pending, budget-bench-cpu).
     - the CPU table of the README and doc/notes/ci-time.md, attempts 5 and
       6, from the clean-clone CI runs at 6136e13 and 60f0cf5
   * - 6.1
     - At slow_cold a bypass of one 10 um finger left the tail 0.36 % short of
       its final current when the default bias wait ended, and a wait
       programmed down to 35 cycles would leave it 5.9 % short, decaying only
       through the filter's 1.35 us while the trim decides its bits.
     - medium
     - The bypass is four 5 um fingers, which the kit's model gives ten times
       the conductance of one 20 um finger at slow_cold. The tail's gate now
       settles within 0.1 mV in 273 ns from en at slow_cold. The datasheet
       gives the shortest bias wait that covers it.
     - benches/blocks/tail_filter_tb.sp at the corners and crossings
   * - 6.2
     - Between 0.1 and 5 MHz the 15 pF to vdd holds the tail's gate only to
       about 98 % of a supply step, because the tail's gate-drain capacitance
       (about 0.3 pF) pulls against it. The tail moves by 0.97 mA/V of supply
       at 1 MHz against 0.58 mA/V without the filter. Above 5 MHz the filter
       does better (1.0 against 3.0 mA/V at 100 MHz).
     - low
     - None yet. The supply noise at these offsets comes from the switch die,
       which the IP does not set. The figures were for the first filter, and
       the filter's 34 pF with the tail's 6 pF has not been measured against
       the supply; the datasheet says so.
     - not measured by a bench; the first filter's figures came from an ac run
       of the review
   * - 6.3
     - Every bench that holds the oscillator drives bias_settle low from its
       operating point, so none ran en to tail current through the filter, and
       trap integration at a 0.5 ns step showed a false 0.4 mV step at the
       bypass opening.
     - low
     - benches/blocks/tail_filter_tb.sp runs en, the bypass and its opening on
       gear integration with a 1 ns step limit.
     - benches/blocks/tail_filter_tb.sp
   * - 7.1
     - At slow, vctrl at the window's upper tap gave -16.8 ps of static phase
       and -21.2 ps over ten samples. The pump bench read one vtune.
     - medium
     - Two-stage folded-cascode dummy buffer.
     - row static_phase_error_taps
