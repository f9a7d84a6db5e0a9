# Loop bench: reference placed without its path delay

The first behavioural settling run (`python3 -m fabclk.loop --behavioural vco dividers pfd cp lpf bias misc`, typical) started with an error of 35 ps instead of the intended 100 ps.
The reference source was aligned to the feedback edges seen at the PFD, but the reference itself reaches the PFD only after half of its 100 ps source edge and the reference buffer's delay.
The bench now measures that path in its free-running run (the mean offset of the reference edges at the PFD from the source's timing) and subtracts it when it places the reference, and it prints the first closed-loop error as initial_error_ps.

Every run named here simulates the schematic.
