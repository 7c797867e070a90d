* channel testbench: supply, clock, reset, detector and the tester's charge injector

.param qtest=4 ileak=10n clock_cycles=2400 force=0 forced_code=15 powerup=0

* the hold logic of the shaper needs more operating-point iterations than the default 100
.option itl1=1000 itl2=1000
* hit rests low; without the guess the DC solver can stop the discriminator's latch halfway, where the
* trim logic's input bridge toggles at every iteration and the operating point fails
.nodeset v(hit)=0
* and the two integrators near their values at tt; the leakage loop can also settle with its gate at a rail
.nodeset v(xchannel.xlcc.gate)=0.5 v(xchannel.servo)=0.95 v(xchannel.csa_out)=1.05 v(xchannel.sh_out)=0.4

* supply, and the front-end pin from its own source and bond; vfront reads its current
vsupply vdd_source 0 pwl(0 {vdd*(1-powerup)} 1u {vdd})
rsupply vdd_source vdd 0.5
cdecouple vdd 0 100p
vsupply_fe fe_source 0 pwl(0 {vdd*(1-powerup)} 1u {vdd})
rsupply_fe fe_source fe_bond 0.5
vfront fe_bond vdd_fe 0
cdecouple_fe vdd_fe 0 100p

* clock, reset, start and code pins through their drivers
* clock_cycles=0 leaves the clock stopped low
vclock clock_source 0 pulse(0 {vdd*min(clock_cycles, 1)} 50n 2n 2n 48n 100n {max(clock_cycles, 1)})
rclock clock_source clk 200
cclock clk 0 20f
vreset reset_source 0 pwl(0 0 0.5u 0 0.502u {vdd})
rreset reset_source rst_n 1k
vstart start_source 0 pwl(0 0 1u 0 1.002u {vdd} 1.5u {vdd} 1.502u 0)
rstart start_source trim_start 1k
vforce force_en 0 {force*vdd}
vfc0 fc0 0 {vdd*(forced_code - 2*floor(forced_code/2))}
vfc1 fc1 0 {vdd*(floor(forced_code/2) - 2*floor(forced_code/4))}
vfc2 fc2 0 {vdd*(floor(forced_code/4) - 2*floor(forced_code/8))}
vfc3 fc3 0 {vdd*(floor(forced_code/8) - 2*floor(forced_code/16))}
vfc4 fc4 0 {vdd*floor(forced_code/16)}

* detector: 100 pF, leakage and the bench's own charge pulses (qdet in amperes)
cdetector in 0 100p
ileakage 0 in {ileak}
bdetector 0 in i=v(qdet)

* tester: one 10 ns trapezoid of qtest fC on every tp strobe, shaped like the detector pulses
atester_in [tp] [tp_digital] tester_in
.model tester_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
atester_delay tp_digital tp_late tester_delay
.model tester_delay d_buffer rise_delay=10n fall_delay=10n
atester_gate [tp_digital ~tp_late] inject_digital tester_gate
.model tester_gate d_and rise_delay=1p fall_delay=1p
atester_out [inject_digital] [inject] tester_out
.model tester_out dac_bridge out_low=0 out_high=1 t_rise=2n t_fall=2n
btester 0 in i={qtest*1e-15/10e-9}*v(inject)

* channel and its pin loads
xchannel in hit vdd vdd_fe 0 clk rst_n trim_start tp force_en fc0 fc1 fc2 fc3 fc4 c0 c1 c2 c3 c4 rnd done channel
chit hit 0 20f
ctp tp 0 20f
cdone done 0 20f
.include ../spice/channel.spice
