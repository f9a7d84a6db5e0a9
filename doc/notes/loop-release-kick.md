# Loop: model agreement at slow, static offset and the first pump pulse

## Failure

Row model_agreement read 31.8 % at slow (12.6 % at typical, 15.8 % at fast). The settling run's error fell as if its loop gain were about 30 % below the model's and settled at a mean of -7.5 ps against the model's static offset of -20.1 ps. The cycle-by-cycle comparison shows two separate causes. The model's static offset was misplaced by its measurement, and the settling run does not start as a clean phase step, because its first pump pulse after the release goes the wrong way. The loop gain itself agrees with the model's.

## Static offset

The model placed the offset from one pump-pulse run, with the pump's dc current as the slope of charge against skew. At slow that run's feedback edge lags by 59.5 ps, so the line was carried 80 ps to reach its zero. Runs of the same pump deck at four skews show that the pfd and pump net more charge per ps of skew than the dc current.

| Skew, fb - ref (ps) | Net charge a cycle (fC) |
|---|---|
| -60.6 | +28.7 |
| -20.6 | +4.6 |
| +19.5 | -20.5 |
| +59.5 | -42.6 |

The slope between neighbouring points is 602, 627 and 551 uA, against the pump's dc current of 535 uA at the lock point (0.7505 V). At typical it is 765 to 776 uA against 602 uA. The one-skew line therefore put the zero-charge skew at -20.1 ps, and the measured points put it at -12.8 ps.

The model now makes a second pump run, with the clock source moved so that the skew falls on the first run's estimate. The offset is read where the line through the two runs crosses zero charge, and the pfd overlap is read from the second run, near lock. The secant's slope is printed as model_charge_slope_ua, and the old estimate as model_offset_one_skew_ps. The model bench uses the same measurement. At fast a third run of the pump deck at -9.4 ps read +0.7 fC, which puts the zero at about -8.7 ps, within 0.9 ps of the two-run figure. The model keeps the dc current as its pump gain. A fit of the settling run (below) gives a loop gain within 5 % of the dc current, while the pulse slope at small skews would make the model faster still.

## First pump pulse after the release

The bench opens the hold and raises pump_en 3.25 reference periods in. Both reach the pump 20 ps after the reference edge reaches the pfd, so the enable travels through the pump's enable buffers while the first pfd pulses are running (pfd up 16.50 to 16.87 ns at slow). That pulse comes out distorted. The sink current peaks at 240 uA instead of about 1.15 mA, and the source keeps running for about 250 ps after its pulse has ended.

A copy of the slow settling deck was run for 50 ns with a 0 V source in series with the pump output. The first cycle after the release put +41 fC into vctrl (the wrong way) where the following cycles each put -41 to -45 fC, so the release adds about 84 fC of wrong-way charge. vtune rose by about 6 mV in that cycle before it turned. The same deck with the hold and pump_en moved 2.5 ns later, between the pulses, gave -42 fC in its first cycle, like the rest.

A least-squares fit of the linear model to the 160 measured cycles, with a charge impulse at the release and the pump current, the offset and the impulse free, gives 0.95 times the dc pump current, an impulse of 139 fC the wrong way and a largest residual of 4.7 ps. Without the impulse the best fit needs 0.85 times the current and a step of 110 ps and still leaves 8.9 ps. The slower response is therefore the kick at the release, not a lower loop gain.

| Settling run at slow | step_error_pct | error_mean_ps |
|---|---|---|
| release at the pfd edges, one-skew offset (-20.1 ps) | 31.8 | -7.48 |
| release at the pfd edges, two-run offset (-12.8 ps) | 26.1 | -7.48 |
| release 2.5 ns later, one-skew offset | 22.6 | -7.30 |
| release 2.5 ns later, two-run offset | 16.6 | -7.30 |
| pump_en 10 ns before the hold opens, one-skew offset | 21.6 | -7.28 |
| pump_en 10 ns before the hold opens, two-run offset | 15.5 | -7.28 |

The runs with the later release or the earlier pump_en are copies of the signoff deck with only the source edges moved, compared from the first reference edge after the hold opens.

The same fit at the other corners, on their settling runs and model parameters:

| Fit of the settling run | typical | slow | fast |
|---|---|---|---|
| pump current against the dc current | 1.04 | 0.95 | 0.81 |
| charge impulse at the release, the wrong way (fC) | 119 | 138 | 36 |
| largest residual (ps) | 4.0 | 4.7 | 3.5 |

At fast the kick is small, but the loop responds as if its gain were 19 % below the model's. Its cause is not found.

## Proposed fix

The logic's CLOSE state drops hold and raises pump_en on one clk_logic edge, and clk_logic is divided from the reference, so the chip can meet the same collision between the enable and the first pfd pulse. The pump's enable should never switch while the pfd pulses run. The change proposed is that the logic raises pump_en one clk_logic cycle before it opens the hold, so the distorted first pulse goes through the hold switch into vpreset. The loop bench's sources must follow the logic. A copy of the slow deck with pump_en raised 10 ns before the hold opens read 15.5 % (table above). The change is not made in the logic, and the bench keeps the release at the pfd edges, where model_agreement stays unmet at slow.

## Results

| Figure | typical | slow | fast |
|---|---|---|---|
| step_error_pct (row model_agreement, at most 20), offset from two pump runs | 13.2 | 26.1 | 18.9 |
| step_error_pct with the offset from one pump run | 12.6 | 31.8 | 15.8 |
| model_offset_ps, two pump runs | -4.75 | -12.78 | -9.60 |
| model_offset_one_skew_ps | -3.67 | -20.12 | +3.26 |
| skew of the two pump runs (ps) | -7.6, -3.6 | +59.5, -20.6 | -50.1, +3.6 |
| model_charge_slope_ua | 828.7 | 588.8 | 893.6 |
| model_icp_ua | 601.6 | 534.6 | 678.2 |
| error_mean_ps of the settling run | -4.15 | -7.48 | -5.81 |

The figures come from `signoff sim signoff/pll.toml loop --corner C`, one corner a command, and the probes from copies of the slow settling deck and from runs of the model's pump deck at four skews. Every run is schematic with a behavioural oscillator and dividers in the settling run.
