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

* dummy buffer, complementary input pairs summed into one output
xmn_tail ntail nbuf vss vss sg13_lv_nmos w=5u l=1u                      $ 10 ua
xmn_inp  na vctrl ntail vss sg13_lv_nmos w=10u l=0.5u                   $ weak inversion, works down to 0.35 v
xmn_inn  nb dummy ntail vss sg13_lv_nmos w=10u l=0.5u
xmp_tail ptail ib_cp vdd vdd sg13_lv_pmos w=20u l=1u ng=4               $ 10 ua
xmp_inp  nc vctrl ptail vdd sg13_lv_pmos w=20u l=0.5u ng=2              $ covers vctrl below 0.45 v
xmp_inn  nd dummy ptail vdd sg13_lv_pmos w=20u l=0.5u ng=2

xmp_na  na na vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xmp_nb  nb nb vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xmp_nbc nc nb vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xmn_nc  nc nc vss vss sg13_lv_nmos w=4u l=1u
xmn_nd  nd nd vss vss sg13_lv_nmos w=4u l=1u
xmn_nda na nd vss vss sg13_lv_nmos w=4u l=1u

xmp_out dummy na vdd vdd sg13_lv_pmos w=48u l=1u ng=12                $ 6:1, 70 ua each way to absorb the larger mismatch current
xmn_out dummy nc vss vss sg13_lv_nmos w=24u l=1u ng=6
xcdum dummy vss cap_cmim w=45u l=45u                                     $ 3 pf, also the buffer's compensation

* decoupling
* the 10 ohm rppd in series damps the ring of this 3.7 pf with the 0.5 nh supply lead
xcdec vdd dec cap_cmim w=50u l=50u
xrdec dec vss vss rppd w=20u l=0.5u

.ends cp
