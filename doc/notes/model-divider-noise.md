# Model: divider and output-buffer noise are assumed

The jitter figures of the model bench add two lines that are not measured: 0.20 ps rms for the dividers and 0.15 ps rms for the output buffer, the values of the architecture's jitter budget (Budgets, noise and jitter table). The model bench's output spectra by source (noise_by_source.csv in its run folder) draw each as a flat line scaled to its budget, so that they can be plotted beside the simulated sources. They are added in quadrature to the measured sources, and the 0.20 ps line is added whole although that budget line also covers the reference, which the model counts on its own. The bench prints this assumption with its figures.

A measurement would take the edge-time sensitivity of div_cml2, cml2cmos, the four div16 stages and outbuf at their switching instants: a transient of the chain at the corner to find the instants and edge slopes, then .noise of each stage with its input held at the switching point, giving the output noise voltage over the slope. Each stage's edge jitter is sampled once an output edge, so its white part folds below half the edge rate, and inside the loop bandwidth the divider's noise reaches the output multiplied by N like the reference's. That is a chain transient and six more noise runs a corner. By the cost of the oscillator's noise runs here (about 10 s each), it would add roughly a minute of ngspice CPU. The model bench already spends about 150 s a corner at typical and more where the trimmed and preset codes differ, so the measurement is left out and the lines stay assumed.

The assumption matters little to the rows as long as it holds within a factor of two: at typical the two lines make 0.25 ps of the 0.64 ps trimmed estimate, against 1.5 ps.

Figures from `signoff sim signoff/pll.toml model --corner typical`, the model on block measurements of the schematic.
