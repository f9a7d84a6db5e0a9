.subckt cap_bank tankp tankn vss band3 band2 band1 band0
* fixed part of the tank
* 38 ff across the tank puts 6.4 ghz in band 8 at typical after extraction, which adds about
* 125 ff to each tank node in the drawn core and bank
xcf tankp tankn cap_cmim w=5u l=5u

* bit 0
* unit of 29 ff a side gives a 17 ff step a side, about 45 mhz at 6.4 ghz
* the series switch sets q 43-46, and the pull-downs at half its width hold the bottom plates at vss
* while the bit is on
xc0p tankp b0p cap_cmim w=4.377u l=4.377u
xc0n tankn b0n cap_cmim w=4.377u l=4.377u
xs0 b0p band0 b0n vss sg13_lv_nmos w=21.5u l=0.13u ng=4
xs0p b0p band0 vss vss sg13_lv_nmos w=10.75u l=0.13u ng=2
xs0n b0n band0 vss vss sg13_lv_nmos w=10.75u l=0.13u ng=2
* an off bit's plates would otherwise float, and the tank swing pumps them up through the switch
* junctions for hundreds of ns; 38-44 kohm of rhigh holds them within 20 mv of vss and settles them
* in tens of ns, at a bank q with every bit off of 345-385 instead of about 1950
xr0p b0p vss vss rhigh w=0.5u l=13.4u
xr0n b0n vss vss rhigh w=0.5u l=13.4u

* bit 1
* bits 1-3 are 1-2 % under binary area, because their shared diffusions leave less off capacitance per width
xc1p tankp b1p cap_cmim w=6.171u l=6.171u
xc1n tankn b1n cap_cmim w=6.171u l=6.171u
xs1 b1p band1 b1n vss sg13_lv_nmos w=43u l=0.13u ng=8
xs1p b1p band1 vss vss sg13_lv_nmos w=21.5u l=0.13u ng=4
xs1n b1n band1 vss vss sg13_lv_nmos w=21.5u l=0.13u ng=4
xr1p b1p vss vss rhigh w=0.5u l=13.4u
xr1n b1n vss vss rhigh w=0.5u l=13.4u

* bit 2
xc2p tankp b2p cap_cmim w=8.719u l=8.719u
xc2n tankn b2n cap_cmim w=8.719u l=8.719u
xs2 b2p band2 b2n vss sg13_lv_nmos w=86u l=0.13u ng=16
xs2p b2p band2 vss vss sg13_lv_nmos w=43u l=0.13u ng=8
xs2n b2n band2 vss vss sg13_lv_nmos w=43u l=0.13u ng=8
xr2p b2p vss vss rhigh w=0.5u l=13.4u
xr2n b2n vss vss rhigh w=0.5u l=13.4u

* bit 3
xc3p tankp b3p cap_cmim w=12.331u l=12.331u
xc3n tankn b3n cap_cmim w=12.331u l=12.331u
xs3 b3p band3 b3n vss sg13_lv_nmos w=172u l=0.13u ng=32
xs3p b3p band3 vss vss sg13_lv_nmos w=86u l=0.13u ng=16
xs3n b3n band3 vss vss sg13_lv_nmos w=86u l=0.13u ng=16
xr3p b3p vss vss rhigh w=0.5u l=13.4u
xr3n b3n vss vss rhigh w=0.5u l=13.4u
.ends cap_bank
