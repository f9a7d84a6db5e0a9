* phase integrator oscillator, same ports as the oscillator level
.subckt vco vdd vss vtune ib_vco trim4 trim3 trim2 trim1 trim0 band3 band2 band1 band0 en tankp tankn tail vcm vhalf bias_settle
+ f0=6.4e9 kvco=-220e6 v0=0.6
bphase vss phase i = f0 + kvco * (v(vtune, vss) - v0)
cphase phase vss 1
.ic v(phase)=0
btankp tankp vss v = 0.5 + 0.4 * sin(2 * pi * v(phase, vss))
btankn tankn vss v = 0.5 - 0.4 * sin(2 * pi * v(phase, vss))
btail tail vss v = 1.0
bvcm vcm vss v = 0.5
bvhalf vhalf vss v = 0.5
rload ib_vco vss 1meg
.ends vco
