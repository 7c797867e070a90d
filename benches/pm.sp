csa loop gain with 0 and 100 pf at the input
.param av=1 ai=0 cdet=100p

* supplies and bias currents
vdd vdd 0 {vdd}
ib_csa ib_csa 0 10u

* detector and shaper input network
cdet in 0 {cdet}
ileak 0 in 10n
xcz out ground sky130_fd_pr__cap_mim_m3_1 W=44.57 L=44.57 MF=1 m=1
xrpz out ground 0 sky130_fd_pr__res_high_po W=0.35 L=1004 mult=1 m=1
vground ground 0 0.4

* feedback network broken between fb and the input gate
xcsa in fb out vdd vdd 0 ib_csa csa
vmb in fb dc 0 ac {av}
imb 0 fb dc 0 ac {ai}

* the sink sits on the feedback side, so that its own slow loop closes
* through rf and not through the open amplifier
* the leakage loop reads the shaper's servo, which this bench has not, so the 10 nA flows in rf (40 mV)

.control
set num_threads=1
foreach detector 0 100
  alterparam cdet = {$detector}p
  alterparam av = 1
  alterparam ai = 0
  reset
  ac dec 20 100 1g
  let tv = -v(fb)/v(in)
  set voltage_plot = $curplot
  alterparam av = 0
  alterparam ai = 1
  reset
  ac dec 20 100 1g
  let tv = {$voltage_plot}.tv
  let ti = (1 + i(vmb))/(-i(vmb))
  wrdata mb_csa_{$detector}pf.dat tv ti
end
.endc

.end
