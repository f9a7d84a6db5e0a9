# Lockstep bench: ngspice's analysis times follow the wall clock

The ngspice 45 in /usr/local/bin prints its analysis times ("Total analysis time", "Transient analysis time") from the wall clock, not from the process's CPU. A small RC deck run under `nice -n 19` while other jobs filled the machine printed 16.0 s of transient analysis, against 5.3 s user and 2.1 s system time from /usr/bin/time. On a loaded machine the gap is far larger. The trim balance of the lockstep bench at slow printed 3,291 s of analysis time in a run that waited for the CI run's jobs, against 77 s in the clean-clone CI run.

The bench's figures lockstep_cpu_s, total_cpu_s and total_analysis_cpu_s are those printed times, so they only stand for CPU on a machine with a free core for every run. The bench now also prints bench_cpu_s, the user and system time of every ngspice run it has reaped (resource.getrusage of its children), which covers the trim balance, the operating points and every transient. The trim balance's own share is printed as trim_balance_cpu_s, measured the same way.

The figures come from the lockstep bench at slow (`python3 -m fabclk.lockstep --mode trimmed` on signoff's header and extracted netlist, run folder build/runs/a1_slow_trimmed) and from the clean-clone CI run.
