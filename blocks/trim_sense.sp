.subckt trim_sense tankp tankn tail vss vcm vhalf
* tank common mode
* 26 kohm a leg puts 13 kohm on vcm, so vcm settles in about 1.8 ns under the comparator's input (2.1 ns at slow)
* 52 kohm across the tank costs about 0.7 % of its q
* 1.8 um wide so that each leg end loads its tank side with about 19 fF, as the former 200 kohm legs did, and the bands stay put
xr1 tankp vcm vss rppd w=1.8u l=178u
xr2 tankn vcm vss rppd w=1.8u l=178u
xc1 vcm vss cap_cmim w=3.6u l=3.6u

* half of the tail node
* 26 kohm a leg to match vcm's settling, 17 ua from the tail
* 1.4 um wide for the divider ratio's mismatch (0.3 mv sigma at vhalf, against 0.6 mv with the former 0.5 um legs)
* the top leg is 0.17 % long so vhalf sits half a trim step (0.36 mv) under tail/2
xr3 tail vhalf vss rppd w=1.4u l=138.23u
xr4 vhalf vss vss rppd w=1.4u l=138u
xc2 vhalf vss cap_cmim w=3.6u l=3.6u
.ends trim_sense
