drawn core alone: ramps on inp against the dac threshold at every code, rnd 0 and 1, then a slower one at code 0

.param window=12u settle=1.5u rise=5u low=-30m high=90m rest=0 codes=1

* supply
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
cdecouple vdd 0 100p

* stand-in for the bandgap: 0.71 V across a res_high_po string like R_REF, tapped for vref_sh
vbandgap vbg 0 0.71
xr1 vbg r1 0 sky130_fd_pr__res_high_po W=0.35 L=23.5
xr2 r1 r2 0 sky130_fd_pr__res_high_po W=0.35 L=23.5
xr3 r2 r3 0 sky130_fd_pr__res_high_po W=0.35 L=23.5
xr4 r3 r4 0 sky130_fd_pr__res_high_po W=0.35 L=23.5
xr5 r4 r5 0 sky130_fd_pr__res_high_po W=0.35 L=23.5
xr6 r5 r6 0 sky130_fd_pr__res_high_po W=0.35 L=23.5
xr7 r6 r7 0 sky130_fd_pr__res_high_po W=0.35 L=23.5
xr8 r7 r8 0 sky130_fd_pr__res_high_po W=0.35 L=23.5
xr9 r8 r9 0 sky130_fd_pr__res_high_po W=0.35 L=23.5
xr10 r9 r10 0 sky130_fd_pr__res_high_po W=0.35 L=23.5
xr11 r10 r11 0 sky130_fd_pr__res_high_po W=0.35 L=23.5
xr12 r11 r12 0 sky130_fd_pr__res_high_po W=0.35 L=23.5
xr13 r12 vref 0 sky130_fd_pr__res_high_po W=0.35 L=23.5
xr14 vref r14 0 sky130_fd_pr__res_high_po W=0.35 L=23.5
xr15 r14 r15 0 sky130_fd_pr__res_high_po W=0.35 L=23.5
xr16 r15 r16 0 sky130_fd_pr__res_high_po W=0.35 L=23.5
xr17 r16 r17 0 sky130_fd_pr__res_high_po W=0.35 L=23.5
xr18 r17 r18 0 sky130_fd_pr__res_high_po W=0.35 L=23.5
xr19 r18 r19 0 sky130_fd_pr__res_high_po W=0.35 L=23.5
xr20 r19 r20 0 sky130_fd_pr__res_high_po W=0.35 L=23.5
xr21 r20 r21 0 sky130_fd_pr__res_high_po W=0.35 L=23.5
xr22 r21 r22 0 sky130_fd_pr__res_high_po W=0.35 L=23.5
xr23 r22 r23 0 sky130_fd_pr__res_high_po W=0.35 L=23.5
xr24 r23 r24 0 sky130_fd_pr__res_high_po W=0.35 L=23.5
xr25 r24 r25 0 sky130_fd_pr__res_high_po W=0.35 L=23.5
xr26 r25 r26 0 sky130_fd_pr__res_high_po W=0.35 L=23.5
xr27 r26 r27 0 sky130_fd_pr__res_high_po W=0.35 L=23.5
xr28 r27 r28 0 sky130_fd_pr__res_high_po W=0.35 L=23.5
xr29 r28 r29 0 sky130_fd_pr__res_high_po W=0.35 L=23.5
xr30 r29 rsense 0 sky130_fd_pr__res_high_po W=0.35 L=23.5
vsense rsense 0 0
cvref vref 0 120f

* iref and ib through nmos mirrors like the bias block's outputs
fref vdd ni vsense 1
xmid ni ni 0 0 sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1
xmio iref ni 0 0 sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1
bbias vdd nb i=4.96u*(temper+273.15)/300.15
xmbd nb nb 0 0 sky130_fd_pr__nfet_01v8 L=8 W=20.5 nf=41
xmbo ib nb 0 0 sky130_fd_pr__nfet_01v8 L=8 W=20.5 nf=41
ciref iref 0 80f
cib ib 0 80f

* codes counting up through (code, rnd) one window each, through 2 kOhm drivers with 2 ns edges
vrnd rnd_d 0 pulse(0 {vdd*codes} {window} 2n 2n {window-2n} {2*window})
vc0 c0_d 0 pulse(0 {vdd*codes} {2*window} 2n 2n {2*window-2n} {4*window})
vc1 c1_d 0 pulse(0 {vdd*codes} {4*window} 2n 2n {4*window-2n} {8*window})
vc2 c2_d 0 pulse(0 {vdd*codes} {8*window} 2n 2n {8*window-2n} {16*window})
vc3 c3_d 0 pulse(0 {vdd*codes} {16*window} 2n 2n {16*window-2n} {32*window})
vc4 c4_d 0 pulse(0 {vdd*codes} {32*window} 2n 2n {32*window-2n} {64*window})
rrnd rnd_d rnd 2k
rc0 c0_d c0 2k
rc1 c1_d c1 2k
rc2 c2_d c2 2k
rc3 c3_d c3 2k
rc4 c4_d c4 2k
crnd rnd 0 20f
cc0 c0 0 20f
cc1 c1 0 20f
cc2 c2 0 20f
cc3 c3 0 20f
cc4 c4 0 20f

* shaper output: a ramp on vref each window from below the falling trip point of code 0 up through
* the trip point and back down to rest on the baseline, where hit must fall, through the shaper's
* closed-loop output resistance
* (1.75 kOhm at 1 kHz, 16 to 20 kOhm from 300 kHz to 20 MHz, ac at sh_out of the channel at tt)
vramp ramp 0 pwl(0 {low} {settle} {low} {settle+rise} {high} {settle+rise*(2*high-low-rest)/(high-low)} {rest}
+ {window-10n} {rest} {window} {low}) r=0
bshaper drive 0 v=v(vref)+v(ramp)
rshaper drive inp 18k
cinp inp 0 60f

* hit: the channel's wire and a synchroniser input
chit hit 0 100f
xsp sync hit vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
xsn sync hit 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
csync sync 0 2f

xcore inp vref iref ib c0 c1 c2 c3 c4 rnd hit vth vdd 0 tcore

.control
set num_threads=1
save v(inp) v(vref) v(vth) v(hit) v(rnd) v(c0) v(c1) v(c2) v(c3) v(c4)
tran 10n 768u 0 10n
wrdata core.dat v(inp) v(vref) v(vth) v(hit) v(rnd) v(c0) v(c1) v(c2) v(c3) v(c4)

* hysteresis at code 0 with rnd 0: at 0.5 mV/us the comparator's delay moves each trip point by
* about 0.15 mV, against 4 mV at the 24 mV/us of the windows above
alterparam codes=0
alterparam window=160u
alterparam settle=5u
alterparam rise=70u
alterparam low=-10m
alterparam high=25m
alterparam rest=-10m
reset
tran 10n 155u 0 10n
wrdata core_slow.dat v(inp) v(vref) v(hit)
.endc
.end
