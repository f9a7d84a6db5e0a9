* ideal current pump, same ports as the transistor pump
.subckt cp vdd vss up upb dn dnb vctrl ib_cp en bias_settle
bpump vss vctrl i = 200u * (v(en, vss) / v(vdd, vss)) * (v(up, vss) - v(dn, vss)) / v(vdd, vss)
rload ib_cp vss 1meg
rsettle bias_settle vss 1meg
.ends cp
