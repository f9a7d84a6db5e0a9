# Open items: the attempts on record

The items below are still open in the pending list. Their attempts, figures and reasons are taken from the design notes and commit messages, except the attempts whose rows name their own run. Every figure is schematic unless its row names the extracted core and bank.

## model_agreement

The row holds the model's phase-step response within 20 % of the loop bench's settling run. It is met at typical and slow and missed at fast, where the run settles as if the pump current were 0.81 times its dc value (item loop-fast-gain).

| Attempt | Change | Figure and record | Why it fell short |
|---|---|---|---|
| 1 | the static offset from two pump runs on the measured charge slope instead of one run with the dc current (in the design) | 26.1 % at slow against 31.8 %, 18.9 % at fast against 15.8 %, 13.2 % at typical ("Loop: model agreement at slow, static offset and the first pump pulse", loop bench, schematic) | slow still missed, because the release kick of about 139 fC stayed in the run |
| 2 | pump_en raised 10 ns before the hold opens, in a copy of the slow settling deck (not in the design) | 15.5 % at slow against 26.1 % (same note, table of settling runs at slow) | made at slow alone, where the release kick is large; at fast the kick is 36 fC and the gain shortfall remains |
| 3 | fast preset moved from band 9 to band 8, so that the loop locks at 0.517 V instead of 0.358 V, inside the window (preset-fast, attempt 4; not in the design) | 19.09 % at fast against 20.39 % (signoff sim at fast, loop bench, extracted core and bank, behavioural oscillator and dividers fitted to them) | met by 0.9 points only, with the fitted gain still 0.79 times the dc current; kept out of the design until the lockstep bench has run at fast in band 8 |

The clean-clone CI runs read 20.004 % at fast (854b3aa), 20.39 % (b7f9205) and 24.21 % (2a3e6d9, with the tail filter), where the fit at fast put 6.4 GHz at 0.295 V, below the lower tap (pending item fast-lock-point). None of the three attempts finds the cause of the low loop gain at fast, which is the largest part of the gap that remains. In attempt 3 the model gives 14.0 % when its offset is put at the run's settled mean, so the offset estimate carries the rest. The row stays pending with the figure of the latest clean-clone CI run on its pending line.

## budget-pfd-overlap

The plan gives the pfd about 150 ps of overlap at slow.

| Attempt | Change | Figure and record | Why it fell short |
|---|---|---|---|
| 1 | first cut, reset NAND from the loaded outputs with two delay inverters | 330 ps at typical ("PFD reset loop", pfd_tb, schematic) | ten gate delays in the reset loop |
| 2 | delay inverters removed, output stage tapered | about 225 ps at typical (same) | still long |
| 3 | one-stage reset from a NOR of the two y nodes | 108 ps at typical, 151 ps at slow (same) | dead-zone gain 1.2 to 1.5 within about 50 ps of zero |
| 4 | NAND output lifting y directly | 160 ps at typical (same) | same fault as attempt 3 |
| 5 | NAND taken from upactive and dnactive (kept) | about 185 ps at typical, 250 ps at slow, gain 1.02 over the sweep (same) | overlap above the aim |
| 6 | NAND stack split into two halves in opposite order | no overlap given (same) | gain unchanged |
| 7 | flop clock stack widened to 5 um | 285 ps with no corner named, gain near zero at slow 1.14 against 1.23 (same) | overlap longer, not kept |
| 8 | stronger reset (x pull-down 4 um, y pull-up 5 um, reset inverter 3/6 um) | 235 ps at slow, gain 1.04 over the sweep ("Pfd and pump: static offset", pfd_tb, schematic) | 23 ps shorter only and the offset did not move, not kept |

Eight attempts are on record, seven with a figure. The kept design reads 186, 258 and 134 ps at typical, slow and fast in "Pfd and pump: static offset". The note "PFD reset loop" explains the limit. A reset that starts before the later flop's y has reached ground and its output stage the rail cuts the later pulse short, so every shorter loop tried raised the gain near zero.

## budget-static-offset

The plan gives the pfd and the pump 5 ps of static offset together. The figure is the open-loop zero-charge skew of pfd and pump.

| Attempt | Change | Figure and record | Why it fell short |
|---|---|---|---|
| 1 | kit buffer (sg13g2_buf_4) on fb and two dummy gates evening the pump inputs | about -19 ps to -8 ps at typical ("Loop: static phase offset from unequal pfd edges", pump_offset_tb, schematic) | the pump's dynamic mismatch with the pfd overlap remains |
| 2 | pump drivers as mirror images with equal input load (kept) | -7.1 to -6.2 ps at typical, -15.5 to -14.3 ps at slow ("Pfd and pump: static offset", `python3 -m fabclk.pump --open-loop`, schematic) | slow beyond 5 ps |
| 3 | two-inverter input buffers in the pfd, first stage P1.5/N0.75 | -9.3 ps typical, -15.4 ps slow (same) | worse |
| 4 | the same with a P2.6/N0.75 first stage | -9.6 ps typical, -15.9 ps slow (same) | worse |
| 5 | identical inverters at all four pump inputs | -8.0 ps typical, -14.0 ps slow (same) | no gain |
| 6 | stronger reset | -6.9 ps typical, -14.6 ps slow (same) | no gain |
| 7 | NAND output lifting y and the clock stack opened | -16.5 ps typical, -26.4 ps slow (same) | worse, gain near zero 1.2 to 1.4 |

Seven attempts are on record, all on the 200 uA pump. "Pfd and pump: static offset" finds the pfd core symmetric within 0.09 ps and places the offset in refbuf's slower edges and in the pump's dependence on pulse width. The pending figures (-4.4, -16.7 and +1.3 ps) come from the model bench's one-skew estimate, which "Loop: model agreement at slow, static offset and the first pump pulse" shows to be misplaced by 7.3 ps at slow. The two-run estimate of that note reads -4.75, -12.78 and -9.60 ps at typical, slow and fast (loop bench, schematic), and the clean-clone CI run reads -5.77, -4.47 and -10.01 ps (README, section Loop bench, oscillator fitted to the extracted core and bank). On those figures typical and fast miss 5 ps and slow meets it.

## budget-pump-charge

| Attempt | Change | Figure and record | Why it fell short |
|---|---|---|---|
| 1 | switches driven straight from the inputs or through plain kit inverters | -1.2 fC at typical, -5 fC at slow ("Charge pump switch drive", cp_tb, schematic, 200 uA) | both PMOS switches off at the crossing of up and upb |
| 2 | skewed make-before-break gates, enable first as a full NAND or NOR stage | -3.5 fC at slow (same) | the enable moved the up pulse width by 20 ps between slow and fast, so the enable devices were made four times wider (no figure given) |
| 3 | dummy buffer mirrors lengthened from 0.5 to 1 um | -1.3 fC to -0.2 fC at typical ("Dummy buffer offset", cp_tb, schematic, 200 uA) | slow not given |
| 4 | NMOS-pair drivers P6/N4 as mirror images, dummy gates removed | -2.4, -9.0 and +3.7 ps to -1.0, -6.3 and +4.1 ps at typical, slow and fast ("Pump driver load", cp_tb with 150 ps pulses, schematic, 200 uA) | slow beyond 5 ps |

Four attempts are on record, all on the 200 uA pump. Commit 4e76b8f then moved the pump to 600 uA with switches three times wider on unchanged drivers, and the pending figures (7.6 fC at slow, 4.6 fC at fast) were read after it (commit 5028eba). No attempt on the 600 uA pump is recorded, and the cause that the pending line names has not been tried.

## budget-band-plan

The plan asks for band steps of 62 MHz and spans of at least 120 MHz.

| Attempt | Change | Figure and record | Why it fell short |
|---|---|---|---|
| 1 | varactor of 52 um a side | spans 116-119 MHz near 6.4 GHz, -286 MHz/V at 0.64 V in band 9 at typical ("vco_core: convex tuning curve", vco_tb, schematic) | gain above the loop budget, so the varactor was cut to 44 um (spans about 98 MHz) and the step with it |
| 2 | bank unit of 39 fF a side, steps of about 57 MHz | adjacent-band overlap 22 % at slow ("cap_bank: band overlap at the slow corner", vco_tb through scripts/tuning_curves.py, schematic) | below the 30 % overlap row, so the unit was cut to 29 fF (steps of about 45 MHz) |

Two attempts are on record. The note "cap_bank: band overlap at the slow corner" gives the reason. At slow the step grows by about 20 % and the span shrinks by about 15 %, so the plan's step fails the overlap row, and a larger varactor would take the gain past the loop budget. The item is a plan figure given up for those two rows rather than a missed row.

## budget-bank-q

The plan asks for a unit Q of 40.

| Attempt | Change | Figure and record | Why it fell short |
|---|---|---|---|
| 1 | 6 um series switch and 3 um pull-downs for a 30 fF unit | unit Q 15 at typical ("cap_bank: switch resistance", vco_bank_tb, schematic) | on-resistance near 1 kohm um, not the 0.6 kohm um estimated |
| 2 | switches 26 um and 13 um, unit 38.4 fF a side | Q 40.6 to 43.5 over the four bits, no corner named (the same note before commit d9f351b, schematic) | slow not given |
| 3 | series switch 0.73 um per fF (21.5 um for 29 fF), pull-downs at half (kept) | 42.9 to 45.7 at typical, 29.5 to 30.1 at slow, 54 to 60 at fast (same note) | slow below 40 |

Three sizings are on record, and only the last has a figure at slow. No note gives an analysis of the slow figure or an attempt on it, and the unit Q has not been read on the extracted bank. The later rhigh on the bottom plates left the Q with every bit on unchanged (note "cap_bank: floating bottom plates of the off bits").

## budget-third-pole

| Attempt | Change | Figure and record | Why it fell short |
|---|---|---|---|
| 1 | first filter, C3 of about 0.2 pF behind R3 inside the lpf | 24 MHz at slow (lpf_tb, schematic, given only in the pending list) | below the plan |
| 2 | 3.75 pF RF bypass in vco_core as the third pole's capacitor, C3 removed, R3 about 0.95 kohm | 41.9 MHz at typical ("lpf: second-harmonic ripple on vtune", lpf_tb, schematic) | not measured at slow |

One change is on record after the first figure, and it has no figure at slow. The 4.5 kohm, 84 pF filter kept R3 and the bypass (note "Model: the oscillator's RF bypass was missing from the filter measurement"), and the crossing run of lpf_tb at slow_cold gave no pole figure. The item is a figure not measured again rather than a recorded miss.

## budget-comparator

| Attempt | Change | Figure and record | Why it fell short |
|---|---|---|---|
| none | | 8.6 mV at 0.8 V and about 6.5 mV at 0.5 V, 3 sigma from ten seeds (README, section Blocks, comparator_tb, schematic) | |

No attempt on the offset is recorded. The comparator notes cover hysteresis, kickback and the bench's time step, and none gives an offset figure.

## budget-tank-load

The aim is 10 fF on each tank side.

| Attempt | Change | Figure and record | Why it fell short |
|---|---|---|---|
| 1 | 20:1 tail mirror, clock pair of 8 um and 4 um devices, 400 ohm load | no division at 1.2 V ("div_cml2 clock drive and headroom", div_cml2_tb, schematic) | clock devices in triode, latches never regenerated |
| 2 | tail-less latch with the clock pair biased as a mirror | no division (same) | 0.25 V of clock could not turn either device off |
| 3 | 8:1 tail a latch, 12 um data and cross-coupled pairs, replica-biased AC-coupled clock gates (kept) | 12.4 fF a side at typical (same) | above the aim |
| 4 | smaller coupling capacitor | lower load, no figure given (same) | too little clock amplitude at slow |
| 5 | cml2cmos's last two stages twice as wide | the first driver stopped converting at 7.5 GHz at slow with the outbuf load ("cml2cmos gain at the slow corner", div_cml2_tb, schematic) | no figure given after the change |

One load figure is on record, from the kept design, so fewer than three attempts give a figure. "Clock path at slow: clk1g6 loses edges in the testbench" finds the converter's check passing to 7.5 GHz at slow while the testbench chain drops clk1g6 edges there, and the whole deck at slow divides correctly (lockstep, schematic). The fix it names (more converter drive or a restoring outbuf input stage) has not been made.

## crossings

| Attempt | Change | Figure and record | Why it fell short |
|---|---|---|---|
| 1 | trim segments sized at the three corners (main pair 26 um, segments from 1.05 um) | margin -2.85 mV at slow_cold ("Oscillator at the crossings", section Results, scripts/crossings_vco.py, schematic) | code 0 reached only +5.15 mV against -11.36 mV untrimmed |
| 2 | main pair 23 um, segments 1.25, 2.5, 5, 10 and 20 um | margins +4.83 mV at slow_cold, -12.41 mV at fast_hot, -0.33 mV at slow (same) | too little range above code 16 |
| 3 | block testbenches at both crossings, one run of `make crossings` | pfd_tb, lock_sense_tb, div_cml2_tb and refbuf_tb without a transient operating point at slow_cold, no hold settling in lpf_tb, cp_tb -5.95 ps, outbuf 3.2 GHz duty 56.01 % at slow_cold (same document, section Block testbenches at the crossings, schematic) | none was repeated with a changed deck |

Two attempts are on record for the trim range and none for the block testbenches. The document shows the trim range out of reach with binary width segments while code 16 stays balanced at typical, because codes 17 to 31 give less range than codes 0 to 15, and the fixes it names (a lower balanced code or segments that remove width) have not been tried. Every crossing run predates the 600 uA pump, section b's diode bias and the extracted core and bank.

## cosim-whole-deck

| Attempt | Change | Figure and record | Why it fell short |
|---|---|---|---|
| 1 | every logic pin driven by the logic through d_cosim | tank swing 0 V to 120 ns at typical ("Whole deck: the logic's en and the oscillator start", whole deck, schematic) | the oscillator never started (cosim-en-source) |
| 2 | en from a source through 100 ohm, `--x-initial-edge` in the Verilator build, .ic on the driven pins | 30 ns free run +175.8 ppm against the run on sources (same, `python3 -m scripts.cosim_probe --stop-ns 30`) | offset not understood (cosim-free-run-offset) |
| 3 | 120 ns run with a release (`python3 -m scripts.cosim_probe --stop-ns 120 --release-ns 43 --ref-delay-ns 0.0855`) | hold opened at 60.86 ns, first error +159 ps, +388 ps at 120 ns, oscillator pulled from 6.3648 to 6.3778 GHz (same, typical, schematic) | the run ends while the loop is still pulling in |

Three probe runs are on record. Neither the loop bench nor the lockstep bench has been run with the logic's drive, so the item is a part not yet run to the end rather than a missed figure.

## cosim-en-source

| Attempt | Change | Figure and record | Why it fell short |
|---|---|---|---|
| 1 | en from the logic, high from 26.8 ns | tank swing 0 V to 120 ns at typical ("Whole deck: the logic's en and the oscillator start", whole deck, schematic) | the .ic kick had died within 5 ns |

One attempt is on record. The note explains why the oscillator cannot start. A transient carries no device noise and the deck is exactly symmetric, so nothing grows from a dead tank. A kick after en rises would be a source inside the IP, so en comes from a source as in the trim bench, and the item is a limit of the noiseless transient rather than a missed figure.

## cosim-free-run-offset

The runs are 30 ns free runs at typical, vpreset 0.6564 V, 50 steps a cycle on KLU, read over 15-30 ns ("Whole deck: the logic's en and the oscillator start", schematic).

| Attempt | Change | Figure | Why it fell short |
|---|---|---|---|
| 1 | the new deck with every pin on sources at the reset codes | 6.362186 GHz, 0.00 ppm | reproduces the earlier run, so the offset comes with the logic |
| 2 | the logic in the deck | 6.363304 GHz, +175.8 ppm | |
| 3 | the logic, trim pins moved back onto sources | +176.7 ppm | unchanged |
| 4 | the logic, band pins moved back onto sources | +176.8 ppm | unchanged |

Three runs with the logic are on record, and the cause is not found. The hold and pump_en bridges, the .ic on the pins and the bridges' 0.1 ns start have not been tested.

## hold-release-move

The item's figures (0.5 to 0.65 mV, 20 to 26 ppm) come from 50-step runs at typical with C1 of 48 pF and vpreset 0.4633 V ("Lockstep bench: start state outside 0.5 ps and 20 ppm", section The release move, schematic).

| Attempt | Change | Figure and record | Why it fell short |
|---|---|---|---|
| 1 | a correction for the release move, estimated in the 50-step offset runs | +42.7 ppm where the 200-step run showed about -40 ppm, and the typical run then started 55.9 ppm slow (same note, lockstep bench, schematic) | the move and the oscillator's settling have opposite signs and differ by corner and step count, so it was removed |
| 2 | a 200-step release run, then the preset solved again for 6.4 GHz less the move | at fast the release run started at +56.6 ppm and the preset was solved for -57.6 ppm, and four typical runs never reached the closed loop (same note, section Attempts with the current bench) | at fast the move was mostly the settling ramp, at typical the runs lost their operating point or were stopped |
| 3 | a 64-step pilot run that corrects the start slope from the offset runs' slope line | start slope 0.41 ppm at slow and 0.59 ppm at fast (same note, section Figures and cost, schematic), 0.01, 0.01 and 0.55 ppm at typical, slow and fast in the clean-clone CI run (README, section Results, extracted core and bank) | row met, the move is measured rather than removed |

Three bench attempts are on record and none on the circuit. The note proposes referring vpreset to the quiet ground, which has not been tried. The item is an open cause, since row lockstep_start_slope is met.

## lockstep-hold-ramp

| Attempt | Change | Figure and record | Why it fell short |
|---|---|---|---|
| 1 | hold lengthened from 15 to 25 ns | start slope 72 ppm, then -39 ppm at typical, frequency rising 12 to 16 ppm/ns between 11 and 19 ns ("Lockstep bench: start state outside 0.5 ps and 20 ppm", lockstep bench, schematic) | still settling at the release |
| 2 | hold 30 ns, frequency window two reference periods | slow met at 1.5 ppm, fast still rising about 4 ppm/ns between 25 and 32 ns (same) | the ramp continues past the hold |
| 3 | rhigh from every bottom plate to vss | free-run change from 35 to 285 ns at slow in band 8 fell from +419 to +52 ppm ("cap_bank: floating bottom plates of the off bits", `python3 -m scripts.bank_creep`, schematic) | the 52 ppm between 35 and 85 ns do not come from the bank |

Three attempts that bear on the ramp are on record, all made before the item was opened, and none has traced the element. The lockstep note finds vcm falling by 25 mV over the same 40 ns with the varactor gates AC-coupled through 10 kohm, and names a longer hold as the cleaner fix once that time constant is known. An earlier change of the same kind, which cut section b's bias divider from 100 to 24 kohm, is recorded in "vco benches: slow settling of short runs" and predates the item.

## loop-fast-gain

| Attempt | Change | Figure and record | Why it fell short |
|---|---|---|---|
| 1 | least-squares fit of the linear model to the 160 cycles, with the pump current, the offset and a release impulse free | 0.81 times the dc current and 36 fC at fast, 1.04 and 119 fC at typical, 0.95 and 138 fC at slow ("Loop: model agreement at slow, static offset and the first pump pulse", loop bench, schematic with a behavioural oscillator and dividers) | diagnostic only, the cause at fast is not found |
| 2 | fast preset moved to band 8 at vtune 0.60 V, -162 MHz/V, with the fit centre at 0.604 V (preset-fast, attempt 4) | step_error_pct 19.09 against 20.39 in the clean-clone CI run at b7f9205, lock at 0.517 V against 0.358 V; a fit of the linear model to the 160 cycles with the pump current and the offset free gives 0.79 times the dc current and a largest residual of 2.9 ps (signoff sim at fast, loop bench, extracted core and bank, behavioural oscillator and dividers fitted to them; the change is not in the design) | the row is met by 0.9 points only, and the gain shortfall stays the same mid-window |

No attempt on the cause is recorded, only the fit that found it and the preset move of attempt 2, which leaves the shortfall where it was. At fast the measured charge slope (893.6 uA) lies above the dc current (678.2 uA), which the note says would make the model faster still. Row model_agreement reads 18.9 % at fast in that note and 19.1 % in the clean-clone CI run (README, section Loop bench), against 20 %. In attempt 2 the model gives 14.0 % with the dc current when its offset is put at the run's settled mean (-5.10 ps) instead of the two pump runs' -10.59 ps, so the misplaced offset and the low gain each carry part of the gap. These are fits of the run's phase errors to the model's own response, not changes to the bench.

## preset-fast

| Attempt | Change | Figure and record | Why it fell short |
|---|---|---|---|
| 1 | band 9 at vtune 0.64 V | the whole deck reached 6.4 GHz only near 0.40 V at 50 steps and 0.44 V at 200 steps ("Lockstep bench: static phase at fast", lockstep bench, schematic) | at the lower tap |
| 2 | band 8, vtune from the bands bench (commit b35ab00), the pump bench's oscillator (commit a970a3b) and the whole deck's band 9 point moved up one step (commit ad0b9d2) | pump bench lock at 0.509 V, loop fit at 0.583 V (README at commit d1ae919, clean-clone CI run, schematic) | inside the window, but superseded once the extracted cells moved the bands |
| 3 | band 9 at vtune 0.62 V, read off the extracted core bench's curves (commit dc36055) | pump bench lock at 0.295 V, loop fit at 0.358 V (README, sections Pump bench and Loop bench, clean-clone CI run, extracted core and bank) | at or below the lower tap |
| 4 | band 8 at vtune 0.60 V and -162 MHz/V from the bands bench's figures at fast (trim code 17), loop fit centre 0.604 V, model preset band 8 | loop fit at 0.517 V, pump bench lock at 0.453 V, step_error_pct 19.09 (signoff sim at fast, extracted core and bank, behavioural oscillator and dividers fitted to them in the loop bench; the change is not in the design) | inside the window, but model_agreement falls by only 1.3 points |

Four preset choices are on record, the fourth made since the item was opened. The bands bench on the extracted cells puts 6.4 GHz in band 8 at 0.604 V at fast at trim code 17 ("vco_core: gain spread between the vtune taps over the corners"), while the pending line's 0.53 V for band 8 is not in any note.

Attempt 4 was run as `signoff sim build/patient.toml loop --corner fast -j 1`, then the model bench and the pump bench at fast (nominal, no samples), with the extracted core and bank. It was kept out of the design, because the lockstep bench takes its preset from the same table and has not run at fast in band 8, and no whole CI run has been made with it. The loop's preset was changed at fast alone. The loop's fit ran two pairs, because 6.4 GHz lay 87 mV below the bands bench's point (the fit runs trim code 16 with the dividers as load). The table gives every figure that the loop bench prints at fast. The clean-clone CI run at b7f9205 is recorded with step_error_pct alone (20.39 %), so the other figures before the change come from the runs that the README gives (35d5db4 for the bench's table, 854b3aa for the rows).

| Loop figure at fast | band 9, before | band 8, attempt 4 |
|---|---|---|
| fit_kvco_mhz_per_v | -162.3 | -165.49 |
| fit_vtune_6g4_v | 0.3576 | 0.5172 |
| fit_frequency_at_preset_ghz (preset vtune) | 6.3574 (0.62 V) | 6.3863 (0.60 V) |
| fit_rounds | | 2 |
| fit_outb_edge_ps, fit_fb_div_rise_ps, fit_fb_div_fall_ps | | 35.35, 16.57, 14.93 |
| vpreset_v, final_vtune_v | | 0.5172, 0.5183 |
| reference_path_ps | | 180.08 |
| fb_div_rise_ps, fb_div_fall_ps | | 30.43, 28.04 |
| initial_error_ps, closed_cycles | | 100.02, 160 |
| phase_error_ps (rows lock_typical and lock_corners, at most 30) | 4.21 (4.02 at 854b3aa) | 7.27 |
| error_mean_ps | -2.01 | -5.10 |
| drift_ps, lock_drift_ps (row lock_drift, at most 2) | 1.72 (1.22 at 854b3aa) | +1.70 |
| step_error_pct (row model_agreement, at most 20) | 19.1 (20.004 at 854b3aa, 20.39 at b7f9205) | 19.09 |
| model_kvco_mhz_per_v, model_bandwidth_mhz | | 165.49, 3.317 |
| model_offset_ps (two pump runs), model_offset_one_skew_ps | -10.01 | -10.59, +1.50 |
| model_charge_slope_ua, model_icp_ua | 893.6, 678.2 (note "Loop: model agreement at slow, static offset and the first pump pulse") | 885.2, 677.9 |
| settle_steps, settle_cpu_s, total_cpu_s, model_cpu_s | | 65,519, 870, 1,258, 87 |

The model bench at fast printed the same figures as before (bandwidth 3.507 MHz, phase margin 60.45 deg, jitter 1.896 ps trimmed and 1.903 ps in fallback), because its lock search already ended in band 7 at 0.628 V at its trimmed code 18 from either preset. The pump bench at fast locked at 0.453 V with -153.2 MHz/V, an offset of -2.37 ps and a spur of -82.7 dBc, against 0.295 V, -149 MHz/V, +1.5 ps and -85.4 dBc in band 9 (README, section Pump bench, 35d5db4). The lockstep bench was not run, and its stored static phase at fast (+35 ps) comes from band 9.
