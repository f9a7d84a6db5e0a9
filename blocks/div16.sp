.subckt div16 vdd vss in fb fbb

xstage1 vdd vss in div2 div2b tspc_div2
xwire1 div2 vss cparasitic c=5f
xstage2 vdd vss div2 div4 div4b tspc_div2
xwire2 div4 vss cparasitic c=5f
xstage3 vdd vss div4 div8 div8b tspc_div2
xwire3 div8 vss cparasitic c=5f
xstage4 vdd vss div8 fb fbb tspc_div2

* decoupling
xc_decap vdd vss cap_cmim w=20u l=20u

.ends div16
