# vco_core: trim segments sized before the spread was known

The five segments were first sized for a guessed spread of about ±60 mV (1.5 um to 24 um, main pair 9 um). The largest step in vcm - vhalf was then 11.7 mV at typical and 12.1 mV at fast, both at the 0 to 1 transition, against the 8 mV limit. Because Vgs follows the width logarithmically, the narrow codes carry the large steps.

The measured untrimmed spread at code 16 over three corners and ten mismatch samples was only 9 mV, because the two pairs move together over the process corners and the devices are wide. The segments were resized from that spread, and the main pair now carries most of the width. The largest step is now under 2 mV at every corner.

The figures here are schematic, from runs of benches/blocks/vco_tb.sp, swept by scripts/trim_spread.py with `python3 -m fabclk.run`, at typical unless a corner is named.
