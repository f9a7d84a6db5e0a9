# cml2cmos gain at the slow corner

A chain of self-biased inverters converted the 0.29 V divider swing at typical, but failed at slow, where the divider gives 0.22 V. An inverter loaded by its twin gains only about 1.4 at 3.2 GHz in the slow corner, and each stage added duty error, so the output stuck high or ran at 27 to 73 % duty. Recentring every stage with its own coupling capacitor did not help, and neither did resistor-loaded NMOS preamplifiers, which ran out of headroom under the 1 V CML common mode.

The converter now starts with an NMOS pair and a PMOS mirror load, which gains about 3 at slow because its output node carries no resistor. That node is ac-coupled into one self-biased inverter, which sets the duty cycle, and two more inverters drive the output.

The first output driver (3 um and 6.6 um) was sized for a bare tspc_div2 load. With the outbuf input added it left the output between 0.23 V and 1.08 V at slow with 57 % duty, and the chain stopped converting at 7.5 GHz. The last two stages are now twice as wide.

The figures here are schematic, from runs of benches/blocks/div_cml2_tb.sp with `python3 -m fabclk.run`, at typical unless a corner is named.
