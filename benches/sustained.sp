sustained 200 fC train every 10 us from the quiet state, with 4.6 fC pulses before and after it

.include channel_tb.spice
.param force=1 forced_code=15 clock_cycles=0 qtest=0

* 4.6 fC on the quiet channel for the gain, 300 pulses of 200 fC every 10 us from 30 us, and 4.6 fC
* again 100 us after the last of them
vqdet qdet 0 pwl(0 0 10u 0 10.002u 4.6e-7 10.01u 4.6e-7 10.012u 0
+ 3120u 0 3120.002u 4.6e-7 3120.01u 4.6e-7 3120.012u 0)
vtrain qtrain 0 pulse(0 2e-5 30u 2n 2n 8n 10u 300)
btrain 0 in i=v(qtrain)

.control
set num_threads=1
save v(hit) v(qdet) v(qtrain) v(xchannel.sh_out) v(xchannel.hold) v(xchannel.servo) v(xchannel.xlcc.gate) v(xchannel.xshaper.held)
tran 5n 3140u 0 20n
wrdata sustained.dat v(hit) v(qdet) v(qtrain) v(xchannel.sh_out) v(xchannel.hold) v(xchannel.servo) v(xchannel.xlcc.gate) v(xchannel.xshaper.held)
.endc
.end
