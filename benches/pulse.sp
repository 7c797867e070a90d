pulse response of the channel: 2, 4 and 20 fC with the code forced to 16

.include channel_tb.spice
.param force=1 forced_code=16 clock_cycles=0

vqdet qdet 0 pwl(0 0 5u 0 5.002u 2e-7 5.01u 2e-7 5.012u 0
+ 25u 0 25.002u 4e-7 25.01u 4e-7 25.012u 0
+ 45u 0 45.002u 2e-6 45.01u 2e-6 45.012u 0)

.control
set num_threads=1
save v(hit) v(qdet) v(xchannel.csa_out) v(xchannel.sh_out) v(xchannel.vth)
tran 5n 65u 0 20n
wrdata pulse.dat v(qdet) v(xchannel.csa_out) v(xchannel.sh_out) v(xchannel.vth) v(hit)
.endc
.end
