oscillator device noise at one bias point of the cycle
.param band=8 trim=16 vtune=0.575 carrier=6.4g
.param held_tankp=0.6 held_tankn=0.6 held_tail=0.9
.csparam carrier_low={carrier}
.csparam carrier_high={carrier*1.001}

.include blocks/vco.sp
.include sg13g2_stdcell.spice

vsup_a sup_a 0 {vdd}
rsup_a sup_a supr_a 0.3
lsup_a supr_a vdd_a 0.5n
vdig vdd_d 0 {vdd}

* the bias block feeds the tail mirror, so its noise is counted
vsup_b sup_b 0 {vdd}
rsup_b sup_b supr_b 0.3
lsup_b supr_b vdd_b 0.5n
xbias vdd_b 0 vdd_b ib_vco ib_cp ib_cml ib_cmp bias
xrxcp ib_cp ib_cp vdd_b vdd_b sg13_lv_pmos w=48u l=1u ng=8
xrxcml ib_cml ib_cml 0 0 sg13_lv_nmos w=4u l=0.26u ng=2
xrxcmp0 ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=2u
xrxcmp1 ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=2u
xrxcmp2 ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=2u

* codes through kit buffers
vband0 band0_in 0 {vdd*(floor(band/1)-2*floor(band/2))}
vband1 band1_in 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2_in 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband3 band3_in 0 {vdd*(floor(band/8)-2*floor(band/16))}
vtrim0 trim0_in 0 {vdd*(floor(trim/1)-2*floor(trim/2))}
vtrim1 trim1_in 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim2 trim2_in 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vtrim3 trim3_in 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
vtrim4 trim4_in 0 {vdd*(floor(trim/16)-2*floor(trim/32))}
xbband0 band0 band0_in vdd_d 0 sg13g2_buf_1
xbband1 band1 band1_in vdd_d 0 sg13g2_buf_1
xbband2 band2 band2_in vdd_d 0 sg13g2_buf_1
xbband3 band3 band3_in vdd_d 0 sg13g2_buf_1
xbtrim0 trim0 trim0_in vdd_d 0 sg13g2_buf_1
xbtrim1 trim1 trim1_in vdd_d 0 sg13g2_buf_1
xbtrim2 trim2 trim2_in vdd_d 0 sg13g2_buf_1
xbtrim3 trim3 trim3_in vdd_d 0 sg13g2_buf_1
xbtrim4 trim4 trim4_in vdd_d 0 sg13g2_buf_1
ven en_in 0 {vdd}
xben en en_in vdd_d 0 sg13g2_buf_1
vtn vtune 0 {vtune}
xvco vdd_a 0 vtune ib_vco trim4 trim3 trim2 trim1 trim0 band3 band2 band1 band0 en
+ tankp tankn tail vcm vhalf settle vco

* tail filter on, as in lock
vsettle settle_in 0 0
xbsettle settle settle_in vdd_d 0 sg13g2_buf_1

* each swinging node held through a noiseless sense resistor
vhold_tankp held_tankp 0 {held_tankp}
vhold_tankn held_tankn 0 {held_tankn}
vhold_tail held_tail 0 {held_tail}
rsense_tankp held_tankp tankp 1.0 noisy=0
rsense_tankn held_tankn tankn 1.0 noisy=0
rsense_tail held_tail tail 1.0 noisy=0
vnin nin 0 dc 0 ac 1
rnin nin 0 1k
.option rshunt=1e12

.control
set num_threads=1
set filetype=ascii
set sqrnoise
set appendwrite
set carrier_low = $&carrier_low
set carrier_high = $&carrier_high

* every analysis leaves two plots holding a vector for each device noise source, about 200 mb with
* the extracted core, so the spectrum is written and every plot destroyed before the next analysis
foreach node tankp tankn tail
  noise v(held_$node,$node) vnin dec 1 1e3 1e8 1
  setplot previous
  write bias_point.raw
  destroy all
  * two points at the carrier, so that the integrated plot again comes last
  noise v(held_$node,$node) vnin lin 2 $carrier_low $carrier_high 1
  setplot previous
  write bias_point.raw
  destroy all
end
rusage all
.endc
.end
