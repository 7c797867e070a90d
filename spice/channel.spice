* weskit-trigger channel: the analog blocks with the drawn core tcore, the trim logic and the estimated wire loads

.subckt channel in hit vdd vdd_fe vss clk rst_n trim_start tp force_en fc0 fc1 fc2 fc3 fc4 c0 c1 c2 c3 c4 rnd done

* analog blocks
xbias vdd vss vbg vref_sh ib_csa ib_lcc ib_sh ib_disc iref bias
xcsa in in csa_out vdd vdd_fe vss ib_csa csa
xlcc in in servo vref_sh vdd vss ib_lcc hold hold_n lcc
xshaper csa_out sh_out vref_sh vdd vss ib_sh servo hold hold_n shaper
xtcore sh_out vref_sh iref ib_disc c0 c1 c2 c3 c4 rnd hit vth vdd vss tcore

* trim logic
xtrim clk rst_n trim_start hit force_en fc0 fc1 fc2 fc3 fc4 tp c0 c1 c2 c3 c4 rnd done vdd vss trim_logic

* estimated wire loads
cw_csa_out csa_out vss 60f
cw_sh_out sh_out vss 60f
cw_vref_sh vref_sh vss 120f
cw_hit hit vss 100f
cw_servo servo vss 60f
cw_hold hold vss 60f
cw_hold_n hold_n vss 60f
cw_ib_csa ib_csa vss 80f
cw_ib_lcc ib_lcc vss 80f
cw_ib_sh ib_sh vss 80f
cw_ib_disc ib_disc vss 80f
cw_iref iref vss 80f
.ends channel

* The logic runs in Verilator through d_cosim. XSPICE orders a vector port from
* its most significant bit, so the lists below run from the top bit down.
.subckt trim_logic clk rst_n trim_start hit force_en fc0 fc1 fc2 fc3 fc4 tp c0 c1 c2 c3 c4 rnd done vdd vss

* marks the start of each run for the d_cosim output workaround in trim_cosim
vfresh fresh vss pwl(0 {vdd} 20n {vdd} 21n 0)
ain [fresh fc4 fc3 fc2 fc1 fc0 force_en hit trim_start rst_n clk] [dfresh dfc4 dfc3 dfc2 dfc1 dfc0 dforce dhit dstart drst dclk] trim_in
.model trim_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
alogic [dfresh dfc4 dfc3 dfc2 dfc1 dfc0 dforce dhit dstart drst dclk] [ddone drnd dc4 dc3 dc2 dc1 dc0 dtp] trim_core
.model trim_core d_cosim simulation="$ROOT/build/cosim/trim_bench.so"
aout [ddone drnd dc4 dc3 dc2 dc1 dc0 dtp] [done_d rnd_d c4_d c3_d c2_d c1_d c0_d tp_d] trim_out
.model trim_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

* output drivers of about 2 kOhm
rtp tp_d tp 2k
rc0 c0_d c0 2k
rc1 c1_d c1 2k
rc2 c2_d c2 2k
rc3 c3_d c3 2k
rc4 c4_d c4 2k
rrnd rnd_d rnd 2k
rdone done_d done 2k
.ends trim_logic
