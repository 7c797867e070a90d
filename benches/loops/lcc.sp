.param av=1 ai=0 leakage=10n

* supplies, reference and bias currents
vdd vdd 0 {vdd}
vref vref 0 0.404
ib_csa ib_csa 0 10u
ib_lcc ib_lcc 0 1u
ib_sh ib_sh 0 5u

* detector, front end, shaper and leakage loop; the leakage loop reads the servo integrator
cdet in 0 100p
ileak 0 in {leakage}
xcsa in in out vdd vdd 0 ib_csa csa
xshaper out sh_out vref vdd 0 ib_sh servo hold hold_n shaper
csh_out sh_out 0 100f
xlcc in in sensed vref vdd 0 ib_lcc hold hold_n lcc

* break between the servo integrator and the leakage loop's servo input
vmb sensed servo dc 0 ac {av}
imb 0 servo dc 0 ac {ai}

* tracking, with the servo near its typical value; the DC solver can also find the servo railed
.nodeset v(servo)=0.92 v(sensed)=0.92 v(sh_out)=0.4 v(out)=1.02 v(in)=1.02 v(xlcc.gate)=0.5 v(hold)=0 v(hold_n)=1.8

.control
set num_threads=1
ac dec 20 0.01 1e6
let tv = -v(servo)/v(sensed)
set voltage_plot = $curplot
alterparam av=0
alterparam ai=1
reset
ac dec 20 0.01 1e6
let tv = {$voltage_plot}.tv
let ti = (1 + i(vmb))/(-i(vmb))
wrdata mb_lcc.dat tv ti
.endc
