* fabric-clock pll level
.subckt pll vdd vss ref_in clk3g2 clk1g6 vpreset
+ band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0 en hold pump_en bias_settle
+ phase_ok trim_high vtune_high vtune_low tap100m clk_logic vdd_quiet vss_quiet

* the path from the tank to clk1g6 moves by about 0.65 ps/mv of its supply, so it sits
* on its own supply and ground pins with the oscillator, its bias and its filter, where
* every current repeats with clk1g6 in lock, and what switches at 100 and 200 mhz stays
* on vdd and vss

* logic inputs
* band, trim, en, hold and bias_settle drive quiet-domain gates, so their buffers sit on that domain
xbb3 band3_a band3 vdd_quiet vss_quiet sg13g2_buf_1
xbb2 band2_a band2 vdd_quiet vss_quiet sg13g2_buf_1
xbb1 band1_a band1 vdd_quiet vss_quiet sg13g2_buf_1
xbb0 band0_a band0 vdd_quiet vss_quiet sg13g2_buf_1
xbt4 trim4_a trim4 vdd_quiet vss_quiet sg13g2_buf_1
xbt3 trim3_a trim3 vdd_quiet vss_quiet sg13g2_buf_1
xbt2 trim2_a trim2 vdd_quiet vss_quiet sg13g2_buf_1
xbt1 trim1_a trim1 vdd_quiet vss_quiet sg13g2_buf_1
xbt0 trim0_a trim0 vdd_quiet vss_quiet sg13g2_buf_1
xben en_a en vdd_quiet vss_quiet sg13g2_buf_1
xbhold hold_a hold vdd_quiet vss_quiet sg13g2_buf_1
xbsettle bias_settle_a bias_settle vdd_quiet vss_quiet sg13g2_buf_1
xbpump pump_en_a pump_en vdd vss sg13g2_buf_1
* the pump's filter bypass sits on the switching domain, so bias_settle reaches it through a buffer there
xbsettlepump bias_settle_p bias_settle vdd vss sg13g2_buf_1

* logic outputs
xbok phase_ok phase_ok_a vdd vss sg13g2_buf_1
xbtrim trim_high trim_high_a vdd vss sg13g2_buf_1
xbhigh vtune_high vtune_high_a vdd vss sg13g2_buf_1
xblow vtune_low vtune_low_a vdd vss sg13g2_buf_1
xbtap tap100m tap_a vdd vss sg13g2_buf_1
xbclk clk_logic clk_logic_a vdd vss sg13g2_buf_1

* quiet domain
xbias vdd_quiet vss_quiet en_a ib_vco ib_cp ib_cml ib_cmp bias
xvco vdd_quiet vss_quiet vtune ib_vco trim4_a trim3_a trim2_a trim1_a trim0_a
+ band3_a band2_a band1_a band0_a en_a tankp tankn tail vcm vhalf bias_settle_a vco
xcml vdd_quiet vss_quiet tankp tankn half_p half_n ib_cml div_cml2
xc2c vdd_quiet vss_quiet half_p half_n clk3g2_a cml2cmos
xout vdd_quiet vss_quiet clk3g2_a clk3g2 clk1g6 outbuf
* the filter's capacitors return to the oscillator's ground, so switching-domain
* ground bounce does not reach the varactor
xlpf vdd_quiet vss_quiet vctrl vtune vpreset hold_a vlow vhigh lpf

* feedback dividers
* a kit buffer sharpens fb to the reference's edge rate, since the pfd's fb flop fired
* late on the divider's slower edge and moved the static phase by about 4 ps
* div16 and the tap flop take their clocks through kit buffers on vdd, so that their
* kickback stays off clk3g2_a, which also clocks outbuf, and the tap's load stays off fb
xdivclk clk_div clk3g2_a vdd vss sg13g2_buf_2
xdiv vdd vss clk_div fb_div fbb div16
xfbbuf fb fb_div vdd vss sg13g2_buf_4
xfbtap fb_tap fb_div vdd vss sg13g2_buf_1
xtap vdd vss fb_tap tap_a tapb tspc_div2

* reference side
* the logic-clock flop loads ref differently on alternate cycles, so it takes ref
* through its own buffer to keep the pfd's reference edge the same every cycle
xref vdd vss ref_in ref refbuf
xrefbuf ref_logic ref vdd vss sg13g2_buf_1
xlogic vdd vss ref_logic clk_logic_a clk_logicb tspc_div2
xpfd vdd vss ref fb up upb dn dnb pfd
xlock vdd vss ref fb up dn phase_ok_a lock_sense

* the varactor gain is negative, so a leading reference must pull vtune down
xcp vdd vss dn dnb up upb vctrl ib_cp pump_en_a bias_settle_p cp

* comparators
* the window pair watches vctrl, which equals vtune at dc, so its kickback and
* input capacitance stay off the varactor
xctrim vdd vss vcm vhalf clk_logic_a trim_high_a ib_cmp comparator
xchigh vdd vss vctrl vhigh clk_logic_a vtune_high_a ib_cmp comparator
xclow vdd vss vctrl vlow clk_logic_a vtune_low_a ib_cmp comparator

* wire loads
xwref ref vss cparasitic c=20f
xwfb fb vss cparasitic c=20f
xwclk clk3g2_a vss_quiet cparasitic c=15f
xwtune vtune vss_quiet cparasitic c=30f
xwctrl vctrl vss_quiet cparasitic c=20f
xwup up vss cparasitic c=5f
xwdn dn vss cparasitic c=5f
xwupb upb vss cparasitic c=5f
xwdnb dnb vss cparasitic c=5f
xwlogic clk_logic_a vss cparasitic c=30f

* decoupling
xdquiet1 vdd_quiet vss_quiet decoupling
xdquiet2 vdd_quiet vss_quiet decoupling
xdswitch1 vdd vss decoupling
xdswitch2 vdd vss decoupling
.ends pll
