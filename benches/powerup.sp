power-up of the whole channel from a 1 us supply ramp, with the code held by the pins

.include channel_tb.spice
.param powerup=1 force=1 forced_code=15 clock_cycles=0
vqdet qdet 0 0

.control
set num_threads=1
save v(vdd) v(xchannel.sh_out) v(xchannel.xshaper.base) v(xchannel.servo) v(xchannel.xlcc.gate) v(xchannel.csa_out) v(in) v(xchannel.hold) v(hit)
tran 100n 100m 0 2u
wrdata powerup.dat v(vdd) v(xchannel.sh_out) v(xchannel.xshaper.base) v(xchannel.servo) v(xchannel.xlcc.gate) v(xchannel.csa_out) v(in) v(xchannel.hold) v(hit)
.endc
.end
