* ideal filter elements, same ports and values as the transistor filter
.subckt lpf vdd vss vctrl vtune vpreset hold vlow vhigh
r1 vctrl zero 12.5k
c1 zero vss 24p
c2 vctrl vss 1p
r3 vctrl vtune 2.5k
c3 vtune vss 1.3p
bhold vctrl vpreset i = v(vctrl, vpreset) * 1e-2 / (1 + exp(-50 * (v(hold, vss) - 0.6)))
rtop vdd vhigh 40k
rmid vhigh vlow 45k
rbottom vlow vss 35k
.ends lpf
