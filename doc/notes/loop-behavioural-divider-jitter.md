# Loop bench: frequency read from XSPICE dividers

With the XSPICE toggle dividers in the loop, the feedback period scattered by about 1.5 ps from edge to edge, because each bridge moves an edge by up to one time step.
A frequency fitted over the four edges of the free-running run's second half was then off by about 35 ppm, and the preset vtune missed 6.4 GHz by that much.
The settling run tolerates such an error, since the loop pulls it in within a few reference cycles, and the transistor dividers do not have this scatter. The bench prints the remaining error as preset_error_ppm, so a bad preset is visible.

Every run named here simulates the schematic.
