# pll: the reference edge follows the feedback edge

In lock the reference and feedback edges reach the pfd within a few picoseconds of each other, and both paths sit on the switching domain. The divider's last stage, the fb buffer and the tap stage switch at the feedback edge, and the reference buffer's delay follows that supply. The reference therefore reaches the pfd later the closer it comes to the feedback edge.

The lockstep runs at typical measured the effect twice. In the two offset runs (50 steps a cycle), the reference landed 0.78 ps early when placed 15 ps before the feedback edge and 5.98 ps late when placed 25 ps after it, a slope of -0.145 ps for each picosecond of spacing. Between two free runs at 200 steps a cycle with the reference 18.3 and 10.4 ps after the feedback edge, the slope was about -0.19. Near lock, the pfd thus sees 1.17 to 1.23 times the true phase error, which raises the loop gain by the same factor over a window of a few tens of picoseconds.

The phase error at the pfd also still alternates by about 1.5 ps between odd and even reference cycles in lock, although the logic-clock flop now takes the reference through its own buffer. The tap flop on fb and the three comparators strobed by clk_logic act on alternate cycles. A buffer ahead of the tap flop was tried and broke the whole deck's operating point (doc/notes/loop-klu-operating-point.md). Through the loop this alternation moves clk1g6 by far less than the deterministic-jitter budget.

The lockstep bench places its reference with this slope (doc/notes/lockstep-start-state.md). The circuit is unchanged. A local supply filter for the reference buffer, or a domain of its own, would remove the coupling, and the model's phase-detector gain should include it until then.

The figures here come from `python3 -m fabclk.lockstep --corner typical`. Every run named here simulates the schematic.
