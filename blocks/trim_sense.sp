.subckt trim_sense tankp tankn tail vss vcm vhalf
* tank common mode
* 200 kohm a leg, 400 kohm across the tank costs about 0.1 % of its q
* 20 ff plus the resistor ends gives about 5 ns, 0.2 mv ripple at 2f
xr1 tankp vcm vss rppd w=0.5u l=385u
xr2 tankn vcm vss rppd w=0.5u l=385u
xc1 vcm vss cap_cmim w=3.6u l=3.6u

* half of the tail node
* 100 kohm a leg; the top leg is 0.17 % long so vhalf sits half a trim step (0.4 mv) under tail/2
xr3 tail vhalf vss rppd w=0.5u l=192.8u
xr4 vhalf vss vss rppd w=0.5u l=192.5u
xc2 vhalf vss cap_cmim w=3.6u l=3.6u
.ends trim_sense
