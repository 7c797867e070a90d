bias start-up with 1 us and 1 ms supply ramps

* the blocks' own input diodes on the sunk currents, and gate loads on the references
.subckt startup_loads vdd vss vbg vref_sh ib_csa ib_lcc ib_sh ib_disc iref
XLC ib_csa ib_csa vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=5
XLL ib_lcc ib_lcc vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=28 nf=4
XLS ib_sh ib_sh vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=4
XLD ib_disc ib_disc vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=2
XLI iref iref vdd vdd sky130_fd_pr__pfet_01v8_lvt L=15 W=5.5 nf=1
XGB vss vbg vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
XGR vss vref_sh vss vss sky130_fd_pr__pfet_01v8_lvt L=8 W=8 nf=1
.ends

.param ramp=1u start=0
vdd vdd 0 pwl 0 {vdd*start} {ramp} {vdd}
xdut vdd 0 vbg vref_sh pin_csa pin_lcc pin_sh pin_disc pin_iref bias
xload vdd 0 vbg vref_sh ib_csa ib_lcc ib_sh ib_disc iref startup_loads

* sunk currents, positive into the bias pins
vcsa ib_csa pin_csa 0
vlcc ib_lcc pin_lcc 0
vsh ib_sh pin_sh 0
vdisc ib_disc pin_disc 0
viref iref pin_iref 0

.nodeset v(xdut.pb)=1.04 v(xdut.na)=0.66 v(xdut.nb)=0.66 v(xdut.nc)=0.66 v(xdut.ng)=0.65 v(xdut.nt)=0.68
+ v(xdut.su)=0.01 v(vbg)=0.71

.control
set num_threads=1

* ramps
tran 10n 300u
wrdata startup_1us.dat v(vdd) v(vbg) v(vref_sh) i(vcsa) i(vlcc) i(vsh) i(vdisc) i(viref)
alterparam ramp=1m
reset
tran 100n 1.3m
wrdata startup_1ms.dat v(vdd) v(vbg) v(vref_sh) i(vcsa) i(vlcc) i(vsh) i(vdisc) i(viref)

* started state: the supply is held at its final value and the operating point starts from the
* nodeset; a short transient then confirms it, and its last point is written as one row
alterparam start=1
reset
tran 10n 20u
let n = length(time) - 1
let s0 = time[n]
let s1 = v(vdd)[n]
let s2 = v(vbg)[n]
let s3 = v(vref_sh)[n]
let s4 = i(vcsa)[n]
let s5 = i(vlcc)[n]
let s6 = i(vsh)[n]
let s7 = i(vdisc)[n]
let s8 = i(viref)[n]
let drift = abs(v(vbg)[n] - v(vbg)[0]) + abs(v(vref_sh)[n] - v(vref_sh)[0])
let started = (s2 gt 0.5) & (s3 gt 0.3) & (s4 gt 3u) & (s5 gt 0.3u) & (s6 gt 1.5u) & (s7 gt 1.5u) & (s8 gt 0.4u) & (drift lt 5m)
* a bias that cannot hold the started state even from the nodeset never starts
print started > started_flag.txt
set held = $curplot
setplot new
let time = {$held}.s0
let v1 = {$held}.s1
let v2 = {$held}.s2
let v3 = {$held}.s3
let v4 = {$held}.s4
let v5 = {$held}.s5
let v6 = {$held}.s6
let v7 = {$held}.s7
let v8 = {$held}.s8
setscale time
wrdata started.dat v1 v2 v3 v4 v5 v6 v7 v8
.endc
.end
