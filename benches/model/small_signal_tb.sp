bias, pump and filter small-signal runs

.include sg13g2_stdcell.spice

* bias currents into copies of their receivers
vsup_b sup_b 0 {vdd}
rsup_b sup_b supr_b 0.3
lsup_b supr_b vdd_b 0.5n
xbias vdd_b 0 vdd_b ib_vco ib_cp ib_cml ib_cmp bias
vmvco vco_rx ib_vco 0
xrxvco vco_rx vco_rx vdd_b vdd_b sg13_lv_pmos w=50u l=0.26u ng=5
vmcml ib_cml cml_rx 0
xrxcml cml_rx cml_rx 0 0 sg13_lv_nmos w=4u l=0.26u ng=2
xrxcp ib_cp ib_cp vdd_b vdd_b sg13_lv_pmos w=48u l=1u ng=8
xrxcmp0 ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=2u
xrxcmp1 ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=2u
xrxcmp2 ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=2u

* source, sink and both-on pumps, each with its own bias block and supply
* vctrl starts at the window centre and is moved by the sweep below
* pump, up
vsup_up sup_up 0 {vdd}
rsup_up sup_up supr_up 0.3
lsup_up supr_up vdd_up 0.5n
vhi_up hi_up_src 0 {vdd}
rhi_up hi_up_src hi_up 50
vlo_up lo_up_src 0 0
rlo_up lo_up_src lo_up 50
xbias_up vdd_up 0 vdd_up bvco_up bcp_up bcml_up bcmp_up bias
xl_vco_up bvco_up bvco_up vdd_up vdd_up sg13_lv_pmos w=50u l=0.26u ng=5
xl_cml_up bcml_up bcml_up 0 0 sg13_lv_nmos w=4u l=0.26u ng=2
xl_cmp_up bcmp_up bcmp_up 0 0 sg13_lv_nmos w=6u l=2u
xcp_up vdd_up 0 hi_up lo_up lo_up hi_up out_up bcp_up hi_up lo_up cp
xw_up_up hi_up 0 cparasitic c=5f
xw_upb_up lo_up 0 cparasitic c=5f
xw_dn_up lo_up 0 cparasitic c=5f
xw_dnb_up hi_up 0 cparasitic c=5f
vforce_up force_up 0 0.575
vm_up force_up out_up 0

* pump, dn
vsup_dn sup_dn 0 {vdd}
rsup_dn sup_dn supr_dn 0.3
lsup_dn supr_dn vdd_dn 0.5n
vhi_dn hi_dn_src 0 {vdd}
rhi_dn hi_dn_src hi_dn 50
vlo_dn lo_dn_src 0 0
rlo_dn lo_dn_src lo_dn 50
xbias_dn vdd_dn 0 vdd_dn bvco_dn bcp_dn bcml_dn bcmp_dn bias
xl_vco_dn bvco_dn bvco_dn vdd_dn vdd_dn sg13_lv_pmos w=50u l=0.26u ng=5
xl_cml_dn bcml_dn bcml_dn 0 0 sg13_lv_nmos w=4u l=0.26u ng=2
xl_cmp_dn bcmp_dn bcmp_dn 0 0 sg13_lv_nmos w=6u l=2u
xcp_dn vdd_dn 0 lo_dn hi_dn hi_dn lo_dn out_dn bcp_dn hi_dn lo_dn cp
xw_up_dn lo_dn 0 cparasitic c=5f
xw_upb_dn hi_dn 0 cparasitic c=5f
xw_dn_dn hi_dn 0 cparasitic c=5f
xw_dnb_dn lo_dn 0 cparasitic c=5f
vforce_dn force_dn 0 0.575
vm_dn force_dn out_dn 0

* pump, both
vsup_both sup_both 0 {vdd}
rsup_both sup_both supr_both 0.3
lsup_both supr_both vdd_both 0.5n
vhi_both hi_both_src 0 {vdd}
rhi_both hi_both_src hi_both 50
vlo_both lo_both_src 0 0
rlo_both lo_both_src lo_both 50
xbias_both vdd_both 0 vdd_both bvco_both bcp_both bcml_both bcmp_both bias
xl_vco_both bvco_both bvco_both vdd_both vdd_both sg13_lv_pmos w=50u l=0.26u ng=5
xl_cml_both bcml_both bcml_both 0 0 sg13_lv_nmos w=4u l=0.26u ng=2
xl_cmp_both bcmp_both bcmp_both 0 0 sg13_lv_nmos w=6u l=2u
xcp_both vdd_both 0 hi_both lo_both hi_both lo_both out_both bcp_both hi_both lo_both cp
xw_up_both hi_both 0 cparasitic c=5f
xw_upb_both lo_both 0 cparasitic c=5f
xw_dn_both hi_both 0 cparasitic c=5f
xw_dnb_both lo_both 0 cparasitic c=5f
vforce_both force_both 0 0.575
rsense_both force_both out_both 1.0 noisy=0

* filter with its loads, pump current injected at vctrl
vsup_f sup_f 0 {vdd}
rsup_f sup_f supr_f 0.3
lsup_f supr_f vdd_f 0.5n
vlo_f lo_f_src 0 0
rlo_f lo_f_src lo_f 50
vpre_f pre_f 0 0.575
iin 0 vctrl dc 0 ac 1
vdc_f dc_f 0 0.575
rdc_f dc_f vctrl 1g
xlpf vdd_f 0 vctrl vtune pre_f lo_f vlow vhigh lpf
xw_vctrl vctrl 0 cparasitic c=20f
xw_vtune vtune 0 cparasitic c=30f
* the third pole's capacitor is the rf bypass inside the core, so vtune sees the core switched off
xcore vdd_f 0 tankp tankn tail vtune ib_core 0 0 0 0 0 lo_f ib_core vco_core
icmp vdd_f ib_cmp_f 20u
xchigh vdd_f 0 vctrl vhigh lo_f high_out ib_cmp_f comparator
xclow vdd_f 0 vctrl vlow lo_f low_out ib_cmp_f comparator
xw_vlow vlow 0 cparasitic c=5f
xw_vhigh vhigh 0 cparasitic c=5f
vnin nin 0 dc 0 ac 1
rnin nin 0 1k

.option rshunt=1e12

.control
set num_threads=1
set filetype=ascii
set sqrnoise
set appendwrite

* bias currents
op
print all
let ib_vco_a = i(vmvco)
let ib_cml_a = i(vmcml)
echo ib_vco_a = $&ib_vco_a
echo ib_cml_a = $&ib_cml_a

* pump currents and noise at each vctrl point
* the index is a variable (set), not a vector, because every op and noise run opens a new plot
set index = 0
foreach vctrl 0.35 0.45 0.575 0.7 0.8
  alter vforce_up dc = $vctrl
  alter vforce_dn dc = $vctrl
  alter vforce_both dc = $vctrl
  op
  let up_a = -i(vm_up)
  let dn_a = i(vm_dn)
  echo pump_up_$index = $&up_a
  echo pump_dn_$index = $&dn_a
  noise v(force_both,out_both) vnin dec 2 1e3 1e8
  setplot previous
  write pump_noise.raw frequency onoise_spectrum
  let next = $index + 1
  set index = "$&next"
end

* filter impedances
ac dec 20 1e3 1e9
let zr = real(v(vtune))
let zi = imag(v(vtune))
let yr = real(v(vctrl))
let yi = imag(v(vctrl))
wrdata filter.txt zr zi yr yi
rusage all
.endc
.end
