.subckt cp vdd vss up upb dn dnb vctrl ib_cp en bias_settle

* enable
xbuf_en en_i en vdd vss sg13g2_buf_1
xinv_en en_n en_i vdd vss sg13g2_inv_1

* switch drivers
* en low steers both currents into the dummy and leaves the mirrors running, to avoid a wake-up step on vctrl.
* the gates are skewed (fast fall into the pmos pair, fast rise into the nmos pair) so that each steering pair makes
* before it breaks. the enable devices are four times wider than the signal devices, so they stay out of the timing.
* the up and dn drivers are mirror images with 10 um of gate on every input, so the pfd sees one load on all four.
xmp_drv_up   up_n  up   vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmp_drv_upe  up_n  en_i vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn_drv_up   up_n  up   up_s vss sg13_lv_nmos w=6u l=0.13u ng=2
xmn_drv_upe  up_s  en_i vss vss sg13_lv_nmos w=24u l=0.13u ng=4

xmp_drv_upbe upb_s en_n vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xmp_drv_upb  upb_n upb upb_s vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmn_drv_upb  upb_n upb  vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xmn_drv_upbe upb_n en_n vss vss sg13_lv_nmos w=1u l=0.13u

xmp_drv_dn   dn_n  dn   vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xmp_drv_dne  dn_n  en_i vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn_drv_dn   dn_n  dn   dn_s vss sg13_lv_nmos w=4u l=0.13u ng=2
xmn_drv_dne  dn_s  en_i vss vss sg13_lv_nmos w=16u l=0.13u ng=4

xmp_drv_dnbe dnb_s en_n vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4
xmp_drv_dnb  dnb_n dnb dnb_s vdd sg13_lv_pmos w=6u l=0.13u ng=2
xmn_drv_dnb  dnb_n dnb  vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmn_drv_dnbe dnb_n en_n vss vss sg13_lv_nmos w=1u l=0.13u

* reference diode and its cascode
xmp_ref  pref_mid ib_cp vdd vdd sg13_lv_pmos w=48u l=1u ng=8     $ gm/id 14 at 25 ua, l 1u for matching, unit of the 24:1 source
xmp_refc ib_cp pcas pref_mid vdd sg13_lv_pmos w=48u l=0.5u ng=8   $ same as the output cascode so both mirror drains match
xcref ib_cp vdd cap_cmim w=15u l=15u

* mirror gate filter
* the source and the sink reference share the filtered gate, so the resistor's and the bias block's noise
* reach up and dn alike and cancel while both are on in lock. 30 kohm with the gates' 10 pf is a corner near
* 500 khz. a larger resistor is ruled out by the gates' tunnelling current (2 na at fast, 0.1 % of the
* current here), and a filter on the sink gate by its own noise, which nothing cancels
xrgate ib_cp psrc_gate vss rhigh w=0.5u l=10u

* filter bypass while the bias settles
* well on ib_cp, as the gate sits only 0.35 to 0.5 v under vdd; 5 um fingers, as in the tail filter
xinv_settle settle_n bias_settle vdd vss sg13g2_inv_1
xsw_gate ib_cp settle_n psrc_gate ib_cp sg13_lv_pmos w=40u l=0.13u ng=8
* half-width dummies on both sides take back the switch's charge. they turn on one gate delay after the
* switch is off, since turning on first they drew from both nodes and left the gate 0.6 mv low (1 %)
xinv_dummy settle_d settle_n vdd vss sg13g2_inv_1
xsw_dummy psrc_gate settle_d psrc_gate ib_cp sg13_lv_pmos w=20u l=0.13u ng=4
xsw_dummy_ref ib_cp settle_d ib_cp ib_cp sg13_lv_pmos w=20u l=0.13u ng=4

* up source
xmp_src  psrc_mid psrc_gate vdd vdd sg13_lv_pmos w=48u l=1u ng=8 m=24  $ 600 ua, the bias's 25 ua stays as the v/r reference
xmp_srcc psrc pcas psrc_mid vdd sg13_lv_pmos w=48u l=0.5u ng=8 m=24      $ gm/id 18, wide so the stack still fits at 0.85 v and 1.14 v
xmp_up   vctrl up_n psrc vdd sg13_lv_pmos w=72u l=0.13u ng=12             $ three times wider for three times the current
xmp_upd  dummy upb_n psrc vdd sg13_lv_pmos w=72u l=0.13u ng=12

* sink reference
* eight units at 200 ua make the sink mirror 3:1, so the reference's own noise, which up and dn do not
* share, reaches the output at an eighth of the power it had through 24:1, for 175 ua more
xmp_nref  pnref_mid psrc_gate vdd vdd sg13_lv_pmos w=48u l=1u ng=8 m=8
xmp_nrefc nbias pcas pnref_mid vdd sg13_lv_pmos w=48u l=0.5u ng=8 m=8
xmn_ref   nref_mid nbias vss vss sg13_lv_nmos w=16.08u l=3u ng=2 m=8      $ gm/id 11, l 3u for matching, 0.5 % wide to cancel the cascode dibl offset
xmn_refc  nbias ncas nref_mid vss sg13_lv_nmos w=20u l=0.5u ng=4 m=8
xcnb nbias vss cap_cmim w=15u l=15u

* down sink
xmn_snk  nsnk_mid nbias vss vss sg13_lv_nmos w=16u l=3u ng=2 m=24
xmn_snkc nsrc ncas nsnk_mid vss sg13_lv_nmos w=20u l=0.5u ng=4 m=24     $ gm/id 20
xmn_dn   vctrl dnb_n nsrc vss sg13_lv_nmos w=48u l=0.13u ng=12
xmn_dnd  dummy dn_n nsrc vss sg13_lv_nmos w=48u l=0.13u ng=12

* bias for the buffer and the cascode cells
xmp_bias  pbuf_mid ib_cp vdd vdd sg13_lv_pmos w=24u l=1u ng=4
xmp_biasc nbuf pcas pbuf_mid vdd sg13_lv_pmos w=24u l=0.5u ng=4
xmn_bias  nbuf nbuf vss vss sg13_lv_nmos w=6u l=1u                      $ 12.5 ua

* source cascode gate
xmn_pcas pcas nbuf vss vss sg13_lv_nmos w=6u l=1u
xmp_pcasa pcas_mid pcas vdd vdd sg13_lv_pmos w=3u l=0.5u              $ triode, sets the source mirror vsd
xmp_pcasb pcas pcas pcas_mid vdd sg13_lv_pmos w=24u l=0.5u ng=4

* cascode bias start-up
* pcas and the cascoded copies of ib_cp also balance with no current, and the pump stayed off after the bias
* came up. the kick pulls pcas down while nbuf is low and lets go once nbuf carries current
xmp_kickload kick vss vdd vdd sg13_lv_pmos w=0.15u l=10u                $ under 1 ua
xmn_kicksense kick nbuf vss vss sg13_lv_nmos w=4u l=1u
xmn_kick pcas kick vss vss sg13_lv_nmos w=2u l=0.5u                     $ 1u/0.5u left 0.15 % at the end of the bias wait at slow

* sink cascode gate
xmp_ncas  ncas_top ib_cp vdd vdd sg13_lv_pmos w=24u l=1u ng=4
xmp_ncasc ncas pcas ncas_top vdd sg13_lv_pmos w=24u l=0.5u ng=4
xmn_ncasb ncas ncas ncas_mid vss sg13_lv_nmos w=10u l=0.5u ng=2
xmn_ncasa ncas_mid ncas vss vss sg13_lv_nmos w=1.2u l=1u                $ triode, sets the sink mirror vds

* dummy buffer
* two stages, because the dummy takes the 1 to 2 % difference of source and sink current, and one stage
* would need over 10 ma/v to hold that within 1 mv. complementary pairs fold into cascoded
* branches, and a floating source with class-ab control drives the output pair.

* buffer bias
* mirrored straight off ib_cp by 0.3 um devices, with nothing on nbuf. gate area on either node delays the
* mirrors' start-up, and at slow the settle rows pass by about 1 ns
xmp_local nbuf_local ib_cp vdd vdd sg13_lv_pmos w=3.6u l=0.3u
xmn_local nbuf_local nbuf_local vss vss sg13_lv_nmos w=2u l=0.5u

* input pairs
xmn_tail ntail nbuf_local vss vss sg13_lv_nmos w=8u l=0.5u ng=2          $ 20 ua
xmn_inp  fold_top_b vctrl ntail vss sg13_lv_nmos w=40u l=2u ng=4         $ l 2u for matching
xmn_inn  fold_top_a dummy ntail vss sg13_lv_nmos w=40u l=2u ng=4
xmp_tail ptail ib_cp vdd vdd sg13_lv_pmos w=16u l=0.3u ng=4              $ 17 ua
xmp_inp  fold_bottom_b vctrl ptail vdd sg13_lv_pmos w=40u l=2u ng=4
xmp_inn  fold_bottom_a dummy ptail vdd sg13_lv_pmos w=40u l=2u ng=4

* folded cascode
xmp_folda fold_top_a sum_top vdd vdd sg13_lv_pmos w=24u l=1.5u ng=4
xmp_foldb fold_top_b sum_top vdd vdd sg13_lv_pmos w=24u l=1.5u ng=4
xmp_casa  sum_top pcas_buf fold_top_a vdd sg13_lv_pmos w=24u l=0.3u ng=4
xmp_casb  gate_p pcas_buf fold_top_b vdd sg13_lv_pmos w=24u l=0.3u ng=4
xmp_foldref fold_bias ib_cp vdd vdd sg13_lv_pmos w=6.6u l=0.3u
xmn_foldref fold_bias fold_bias vss vss sg13_lv_nmos w=20u l=3u ng=4
xmn_folda fold_bottom_a fold_bias vss vss sg13_lv_nmos w=40u l=3u ng=8   $ 16 ua, l 3u for matching
xmn_foldb fold_bottom_b fold_bias vss vss sg13_lv_nmos w=40u l=3u ng=8
xmn_casa  sum_bottom ncas_buf fold_bottom_a vss sg13_lv_nmos w=10u l=0.3u ng=2
xmn_casb  gate_n ncas_buf fold_bottom_b vss sg13_lv_nmos w=10u l=0.3u ng=2

* cascode gates
* the top cascodes have their own gate bias, so the buffer's swings stay off pcas
xmp_pcbufa pcas_buf_mid pcas_buf vdd vdd sg13_lv_pmos w=1u l=0.75u       $ triode, sets the top sources' vsd
xmp_pcbufb pcas_buf pcas_buf pcas_buf_mid vdd sg13_lv_pmos w=5u l=0.5u
xmn_pcbuf  pcas_buf nbuf_local vss vss sg13_lv_nmos w=2u l=0.5u
xmp_ncbuf  ncas_buf ib_cp vdd vdd sg13_lv_pmos w=3.6u l=0.3u
xmn_ncbufb ncas_buf ncas_buf ncas_buf_mid vss sg13_lv_nmos w=4u l=0.5u
xmn_ncbufa ncas_buf_mid ncas_buf vss vss sg13_lv_nmos w=1u l=2u          $ triode, sets the bottom sources' vds

* floating source and class-ab control
xmp_float sum_top ab_p sum_bottom vdd sg13_lv_pmos w=16u l=0.5u ng=4
xmn_float sum_top ab_n sum_bottom vss sg13_lv_nmos w=4u l=0.5u
xmp_ab gate_p ab_p gate_n vdd sg13_lv_pmos w=16u l=0.5u ng=4
xmn_ab gate_p ab_n gate_n vss sg13_lv_nmos w=4u l=0.5u
xmp_abn  ab_n ib_cp vdd vdd sg13_lv_pmos w=7.2u l=0.3u
xmn_abna ab_n ab_n ab_n_mid vss sg13_lv_nmos w=8u l=0.5u ng=2
xmn_abnb ab_n_mid ab_n_mid vss vss sg13_lv_nmos w=1u l=0.3u              $ a quarter of xmn_out
xmn_abp  ab_p nbuf_local vss vss sg13_lv_nmos w=4u l=0.5u
xmp_abpa ab_p ab_p ab_p_mid vdd sg13_lv_pmos w=32u l=0.5u ng=8
xmp_abpb ab_p_mid ab_p_mid vdd vdd sg13_lv_pmos w=6u l=0.5u              $ a quarter of xmp_out

* output
* the compensation caps go to the cascode sources, not to the output gates, so a step on the dummy reaches
* the output pair at once. with caps on the gates the dummy rose 0.25 v while the source started ahead of
* the sink, and the swing on psrc held pcas back by some 20 ns, past the end of the bias wait at slow
xmp_out dummy gate_p vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4              $ 45 ua quiescent
xmn_out dummy gate_n vss vss sg13_lv_nmos w=4u l=0.3u
xccomp_top    dummy fold_top_b cap_cmim w=37u l=37u
xccomp_bottom dummy fold_bottom_b cap_cmim w=37u l=37u
xcdum dummy vss cap_cmim w=64u l=64u                                     $ 6 pf, slows the dummy's rise at start-up

* decoupling
* the 10 ohm rppd in series damps the ring of this 3.7 pf with the 0.5 nh supply lead
xcdec vdd dec cap_cmim w=50u l=50u
xrdec dec vss vss rppd w=20u l=0.5u

.ends cp
