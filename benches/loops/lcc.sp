.param av=1 ai=0 leakage=10n

* supplies and bias currents
vdd vdd 0 {vdd}
ib_csa ib_csa 0 10u
ib_lcc ib_lcc 0 1u

* detector, front end and shaper input network
cdet in 0 100p
ileak 0 in {leakage}
xcsa in in out vdd vdd 0 ib_csa csa
xlcc in sense vdd 0 ib_lcc 0 lcc
xcz out ground sky130_fd_pr__cap_mim_m3_1 W=44.57 L=44.57 MF=1 m=1
xrpz out ground 0 sky130_fd_pr__res_high_po W=0.35 L=1004 mult=1 m=1
vground ground 0 0.4

* break between the amplifier output and the sense input
vmb sense out dc 0 ac {av}
imb 0 out dc 0 ac {ai}

.control
set num_threads=1
ac dec 20 0.01 1e6
let tv = -v(out)/v(sense)
set voltage_plot = $curplot
alterparam av=0
alterparam ai=1
reset
ac dec 20 0.01 1e6
let tv = {$voltage_plot}.tv
let ti = (1 + i(vmb))/(-i(vmb))
wrdata mb_lcc.dat tv ti
.endc
