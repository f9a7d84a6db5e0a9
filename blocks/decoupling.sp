.subckt decoupling vdd vss
* 15 pf behind about 10 ohm; two in parallel give 30 pf behind 5 ohm, near the 5.8 ohm
* of 30 pf against a domain's two 0.5 nh leads, which damps the supply resonance
xc vdd mid cap_cmim w=100u l=100u
xr mid vss vss rppd w=20u l=0.5u
.ends decoupling
