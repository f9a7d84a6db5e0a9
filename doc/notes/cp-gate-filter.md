# Pump: noise of the mirror references, the gate filter and the start-up

The pump's in-band noise was set by its mirror references, not by its output devices. In lock the pump's noise counts while up and dn are both on, and then the noise at ib_cp (the bias block's current and the source diode's own noise) reaches the source and, through the sink reference's copy, the sink alike, so it cancels. What does not cancel is the sink reference's own noise (its PMOS copy and NMOS diode at 25 uA), which the 24:1 sink mirror multiplied by 576 in power.

## Hand estimate

At typical the operating point gives 8.46 mS for the source devices, 6.38 mS for the sink devices and 0.353 mS and 0.265 mS for the sink reference's PMOS and NMOS. With 4kT·gm for each:

| Part | At the output, both on |
|---|---|
| source and sink devices' own noise | 16 pA/rtHz |
| sink reference through 24:1 | 77 pA/rtHz |
| sink reference through 3:1, eight units at 200 uA | 27 pA/rtHz |
| bias block and source diode | cancel while both are on |

The small-signal deck read 99.6 pA/rtHz at 1 MHz before the change (16 dB above the devices' own noise), and its node noise at ib_cp (29 nV/rtHz at 1 MHz, 96 nV/rtHz at 10 kHz) would have given 245 pA/rtHz through the source alone if it did not cancel.

## Design

The sink reference now runs eight units at 200 uA, so the sink mirror is 3:1. The source mirror's gate and the sink reference's PMOS gate sit behind 30 kohm of rhigh, with the gates' 10 pF a corner near 500 kHz, and a PMOS switch (40/0.13 um, well on ib_cp) shorts the resistor while bias_settle is high. The filter removes the bias block's noise that no longer cancelled above about 3 MHz. Its own noise cancels like the bias block's, because both outputs take the same filtered gate.

| Figure | typical | slow | fast |
|---|---|---|---|
| pump noise at 10 kHz, before and after (pA/rtHz) | 348, 139 | 311, 125 | 378, 151 |
| pump noise at 100 kHz | 135, 54 | 125, 50 | 143, 57 |
| pump noise at 1 MHz | 99.5, 35.7 | 109, 35.2 | 96.1, 36.2 |
| pump phase noise at 1 MHz (dBc/Hz at 6.4 GHz, estimate) | -105.5, -114.4 | -102.5, -112.4 | -108.1, -116.6 |
| pump's share of the jitter (ps, estimate) | 0.378, 0.121 | 0.505, 0.150 | 0.282, 0.095 |
| pump power (cp_tb, uW) | 1024, 1234 | 957, 1157 | 1096, 1317 |

The model bench at typical (`signoff sim signoff/pll.toml model --corner typical`, extracted core and bank, every other cell as its schematic) read 0.123 ps for the pump's share of jitter_trimmed, 8.9 % of its square, and 0.411 ps in all, against 0.385 ps and 0.562 ps in the clean-clone CI run at 2a3e6d9 (note "Integrated jitter: the bias block's noise on the oscillator tail"). The pump's phase noise there is -104.0, -112.1 and -114.4 dBc/Hz at 10 kHz, 100 kHz and 1 MHz, so it no longer leads between 100 kHz and 1 MHz. Both are estimates.

The noise in the table is the small-signal deck's both-on pump at the preset lock point of fabclk/loop.py (0.57, 0.60 and 0.62 V), and the share is that noise through a loop of the deck's own filter fit, the preset gain and the overlap of the two pump-pulse runs (`python3 -m scripts.pump_noise`, schematic cells). The shares are estimates and leave the oscillator and the other sources out.

The pump's own testbenches moved little, except the random mismatch, which halved with the larger sink reference.

| Row, before and after | typical | slow | fast |
|---|---|---|---|
| UP and DN mismatch at 0.3, 0.6 and 0.85 V (%, cp_tb) | 0.85, 0.05, -0.20 and 0.87, 0.08, -0.17 | 2.04, 0.06, -0.97 and 2.05, 0.07, -0.96 | 0.71, -0.02, -0.30 and 0.75, 0.02, -0.26 |
| compliance, source and sink (V, cp_tb) | 0.993, 0.229 and 0.993, 0.229 | 0.888, 0.298 and 0.888, 0.298 | 1.080, 0.188 and 1.080, 0.187 |
| net charge a cycle (fC, cp_tb) | 0.38 and -0.44 | 7.61 and 7.50 | 4.64 and 4.28 |
| random mismatch, 3 sigma at 0.3, 0.6 and 0.85 V (%, cp_mismatch_tb) | 2.14, 2.16, 2.16 and 1.09, 1.08, 1.08 | 1.66, 1.69, 1.68 and 0.96, 0.99, 0.97 | 2.61, 2.64, 2.63 and 1.21, 1.18, 1.18 |
| worst of 30 samples (%, cp_mismatch_tb) | 2.88 and 1.51 | 3.60 and 2.62 | 3.20 and 1.45 |
| charge at the typical lock point and -7.8 ps (fC, pump_offset_tb) | 1.90 and 0.82 | no operating point, before and after | 38.4 and 37.8 at -50.4 ps |

The pump bench (`signoff sim signoff/pll.toml pump`, extracted core and bank, every other cell as its schematic) read a reference spur of -80.7 dBc at typical and -80.2 dBc at slow, and a static phase error of at most 4.9 ps at typical and 13.4 ps at slow over its ten samples, against -80.8 and -80.2 dBc and 12.0 and 22.7 ps in the clean-clone CI run at 60f0cf5. It was not run at fast. benches/blocks/pump_offset_tb.sp finds no operating point at slow before and after the change, in the bias block's npn.

## Attempts

| Attempt | Result (small-signal deck, typical, schematic) | Why it was left |
|---|---|---|
| RC filters on both gates, 1 to 30 Mohm with the gates' capacitance | 24 pA/rtHz at 1 MHz with 30 Mohm, but 438 to 1036 pA/rtHz at 10 kHz | each resistor's noise reaches one output only, so below its corner it lies far above the diode's |
| source filter shared with the sink reference, 10 Mohm | 124 pA/rtHz at 10 kHz, 33 pA/rtHz at 1 MHz | the mirror gates' tunnelling current (1.5 nA in the source mirror alone at fast) moved the gate 18.6 mV |
| the same with a 5 to 10 Mohm filter on the sink gate | 480 to 580 pA/rtHz at 10 kHz | the sink filter stops the source filter's noise from cancelling |
| extra capacitance on the gates (3.8 and 9.6 pF), with the 25 uA sink reference | sink current 12 % and 78 % short at the end of the bias wait | the bias block's 25 uA charges every gate under the bypass |

The resistor is therefore set by the tunnelling current: at 30 kohm, opening the bypass moves both currents by 0.06 % at typical and 0.14 % at fast_hot.

## Start-up

The pump did not start. With en rising at 10 ns and the bias block's own start-up, benches/blocks/cp_settle_tb.sp left the old pump's source and sink currents under 0.1 % of their values at 505 ns and at 3 us at typical, fast and slow_cold, and 98 % short at 505 ns at slow (20 % and 48 % at fast_hot). pcas, nbuf and the cascoded copies of ib_cp also balance with no current: with pcas near vdd the cascodes stay off, ib_cp falls towards ground and nbuf never rises. The operating point of every other bench hid it. A kick now pulls pcas down while nbuf is low and lets go once nbuf carries current (2/0.5 um, since 1/0.5 um left the source 0.15 % short at slow).

The switch's dummies first turned on before the switch was off, took charge from both nodes and left the gate 0.6 mV low, a 1 % step that decayed over about 1 us. They now take bias_settle through a second inverter.

| cp_settle_tb, en at 10 ns, bypass opening at 510 ns | typical | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| source current's error at 505 ns (%) | 0.053 | 0.009 | 0.002 | 0.007 | 0.133 |
| sink current's error at 505 ns (%) | 0.060 | 0.081 | 0.002 | 0.006 | 0.143 |
| last time over 0.1 %, source and sink (ns) | 475, 480 | 497, 503 | 368, 372 | 451, 454 | 505, 505 |
| largest deviation from 520 ns on (%) | 0.10 | 0.30 | 0.04 | 0.11 | 0.19 |
| shift from opening the bypass (%) | -0.06 | -0.02 | -0.10 | -0.02 | -0.14 |

The bias block itself takes 150 to 200 ns from en to its operating point, and the bench runs with en low as in the bias wait, reading the two dummy switches' currents. fast_hot misses 0.1 %, and at slow the sink comes within it only 2 ns before the wait ends.

## Model bench's offset runs

characterise.pump_offset places the second pump-pulse run at the first run's estimate of the static offset. With the new pump the first run at typical landed 0.5 ps from zero charge, and two runs under 1 ps apart give no line, so the bench stopped. The second run now lies at least 3 ps from the first.

The figures here are schematic, from runs of the benches named at this change with `python3 -m fabclk.run`, and from the small-signal deck as above.
