recovery of the channel from 50, 100 and 200 fC pulses, after a 1 fC gain pulse

.include channel_tb.spice
.param force=1 forced_code=15 clock_cycles=0

* 1 fC calibrates the gain, then 50, 100 and 200 fC, 30 us apart
vqdet qdet 0 pwl(0 0 5u 0 5.002u 1e-7 5.01u 1e-7 5.012u 0
+ 30u 0 30.002u 5e-6 30.01u 5e-6 30.012u 0
+ 60u 0 60.002u 1e-5 60.01u 1e-5 60.012u 0
+ 90u 0 90.002u 2e-5 90.01u 2e-5 90.012u 0)

.control
set num_threads=1
save v(hit) v(qdet) v(xchannel.sh_out)
* csa signal path: input, folding sink, cascode, load
save @m.xchannel.xcsa.xm1.msky130_fd_pr__pfet_01v8[vds] @m.xchannel.xcsa.xm1.msky130_fd_pr__pfet_01v8[vdsat] @m.xchannel.xcsa.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xchannel.xcsa.xm2.msky130_fd_pr__nfet_01v8[vdsat] @m.xchannel.xcsa.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xchannel.xcsa.xm3.msky130_fd_pr__nfet_01v8[vdsat] @m.xchannel.xcsa.xm4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xchannel.xcsa.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
tran 5n 120u 0 20n
wrdata recov.dat v(hit) v(qdet) v(xchannel.sh_out)
wrdata headroom.dat @m.xchannel.xcsa.xm1.msky130_fd_pr__pfet_01v8[vds] @m.xchannel.xcsa.xm1.msky130_fd_pr__pfet_01v8[vdsat] @m.xchannel.xcsa.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xchannel.xcsa.xm2.msky130_fd_pr__nfet_01v8[vdsat] @m.xchannel.xcsa.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xchannel.xcsa.xm3.msky130_fd_pr__nfet_01v8[vdsat] @m.xchannel.xcsa.xm4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xchannel.xcsa.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.endc
.end
