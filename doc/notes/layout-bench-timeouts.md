# Bench time-outs on the extracted core and bank

With the extracted core and bank, every whole-deck time step is 60 to 70 % slower than on the schematic. In the clean-clone CI run at da21ed0, the model bench passed its 20-minute limit at all three corners. The impulse-sensitivity run was still going when the time-out came. The lockstep and bands benches finished within 7 and 3 minutes of their limits.

The limits in signoff/pll.toml were raised to 45 minutes for the model, bands and loop benches, 40 for phase_noise and 65 for lockstep. No row or figure changed. In the clean-clone CI run at 35d5db4 the runs then took 16.5 to 17.8 minutes (model), 18.4 to 19.4 (bands), 22.9 to 24.2 (loop), 9.6 to 9.9 (phase_noise) and 28.6 to 31.9 (lockstep). The cost is recorded in signoff/pending under budget-ci-time.
