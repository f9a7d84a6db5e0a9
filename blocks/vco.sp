.subckt vco vdd vss vtune ib_vco trim4 trim3 trim2 trim1 trim0 band3 band2 band1 band0 en tankp tankn tail vcm vhalf bias_settle
xcore vdd vss tankp tankn tail vtune ib_vco trim4 trim3 trim2 trim1 trim0 en tail_gate vco_core
xfilter vdd vss ib_vco tail_gate bias_settle tail_filter
xbank tankp tankn vss band3 band2 band1 band0 cap_bank
xcoil tankp tankn vss coil
xsense tankp tankn tail vss vcm vhalf trim_sense

* wire loads
* the core and bank abut and the coil lands on the core's pads, so only the taps
* to the trim sense and the divider remain as wire
xwp tankp vss cparasitic c=4f
xwn tankn vss cparasitic c=4f
xwt tail vss cparasitic c=5f
* the filter sits beside the mirror's corner of the core
xwg tail_gate vss cparasitic c=10f
.ends vco
