* behavioural line and pump, a design aid kept out of the signed-off decks

* one line stage: starved node s ramps at ist/cnode, the output restores it
.subckt beh_stage in out vctl vdd vss tau0=0.5n vwin=0.6
.param cnode=10f
bst s vss i = {cnode*0.9}/({tau0}*(1.5-0.5*(v(vctl)-{vwin})/{vwin}))
+ * (v(in) > 0.9 ? (1-exp(-v(s)/0.03)) : -(1-exp(-(v(vdd)-v(s))/0.03)))
cs s vss {cnode}
bout out vss v = 0.9 + 0.9*tanh(30*(0.9-v(s)))
rout out vss 1meg
.ends beh_stage

.subckt kaomul_vcdl_beh in_p in_n
+ tap_p[0] tap_p[1] tap_p[2] tap_p[3] tap_p[4] tap_p[5] tap_p[6] tap_p[7] tap_p[8]
+ tap_n[0] tap_n[1] tap_n[2] tap_n[3] tap_n[4] tap_n[5] tap_n[6] tap_n[7] tap_n[8]
+ pd_ref pd_first pd_fb pd_end band[0] band[1] band[2] band_en vbn vbp vdd vss
x0 in_p tap_p[0] vbn vdd vss beh_stage
x1 tap_p[0] tap_p[1] vbn vdd vss beh_stage
x2 tap_p[1] tap_p[2] vbn vdd vss beh_stage
x3 tap_p[2] tap_p[3] vbn vdd vss beh_stage
x4 tap_p[3] tap_p[4] vbn vdd vss beh_stage
x5 tap_p[4] tap_p[5] vbn vdd vss beh_stage
x6 tap_p[5] tap_p[6] vbn vdd vss beh_stage
x7 tap_p[6] tap_p[7] vbn vdd vss beh_stage
x8 tap_p[7] tap_p[8] vbn vdd vss beh_stage
x9 tap_p[8] d9 vbn vdd vss beh_stage
bref pd_ref vss v = v(tap_p[0])
bfirst pd_first vss v = v(tap_p[1])
bfb pd_fb vss v = v(tap_p[8])
bend pd_end vss v = v(d9)
bn0 tap_n[0] vss v = 1.8 - v(tap_p[0])
.ends kaomul_vcdl_beh

* bias: vbn carries vctl itself to the behavioural stages
.subckt kaomul_bias_beh vctl vbn vbp icp_n icp_p win_hi win_lo vdd vss
bvbn vbn vss v = v(vctl)
bhi win_hi vss v = v(vctl) > 1.2 ? 1.8 : 0
blo win_lo vss v = v(vctl) < 0.6 ? 1.8 : 0
.ends kaomul_bias_beh

* flip-flop detector with delayed reset and an ideal pump
.subckt kaomul_pdcp_beh pd_ref pd_fb pd_end pd_first arm preset on_fb slip_clr
+ band[0] band[1] band[2] vctl icp_n icp_p slip vdd vss icp=60u cloop=1p
aadc [pd_ref pd_fb] [dref dfb] adc1
aup one dref nul rst up upb dff1
adn one dfb nul rst dn dnb dff1
aand [up dn] both and1
adly both rst dly1
aone one pullup1
anul nul pulldown1
adac [up dn] [aup adn] dac1
bpump vctl vss i = {icp}*(v(adn) - v(aup))/1.8
cloop vctl vss {cloop}
bslip slip vss v = 0
.model adc1 adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model dac1 dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)
.model dff1 d_dff(clk_delay=50p set_delay=50p reset_delay=50p rise_delay=20p fall_delay=20p)
.model and1 d_and(rise_delay=50p fall_delay=50p)
.model dly1 d_buffer(rise_delay=350p fall_delay=50p)
.model pullup1 d_pullup
.model pulldown1 d_pulldown
.ends kaomul_pdcp_beh
