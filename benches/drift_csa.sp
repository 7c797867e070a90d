* csa open loop at -40, 27 and 125 c: the loop is broken between the input gate and the feedback
* network, with the detector, the leakage loop and the shaper's input network in place. the feedback
* side is held at ac ground, so cf loads the output as it does in the closed loop, and rf still sets
* the operating point

* supplies and the bias block, its other outputs on the blocks' own input diodes
vdd vdd 0 {vdd}
xbias vdd 0 vbg vref_sh ib_csa ib_lcc ib_sh ib_disc iref bias
XLS ib_sh ib_sh vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=4
XLD ib_disc ib_disc vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=2
XLR iref iref vdd vdd sky130_fd_pr__pfet_01v8_lvt L=15 W=5.5 nf=1
XLL ib_lcc ib_lcc vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=28 nf=4

* detector and shaper input network
cdet in 0 100p
ileak 0 in 10n
xcz out ground sky130_fd_pr__cap_mim_m3_1 W=44.57 L=44.57 MF=1 m=1
xrpz out ground 0 sky130_fd_pr__res_high_po W=0.35 L=1004 mult=1 m=1
vground ground 0 0.4

* gate driven through the break, feedback network and sink on the other side
xcsa in fb out vdd vdd 0 ib_csa csa
vbreak in fb dc 0 ac 1
cground fb 0 10u
* the leakage loop reads the shaper's servo, which this bench has not, so the 10 nA flows in rf (40 mV)

.nodeset v(xbias.pb)=1.04 v(xbias.na)=0.66 v(xbias.nb)=0.66 v(xbias.nc)=0.66 v(xbias.ng)=0.65 v(xbias.nt)=0.68
+ v(vbg)=0.71

.control
set num_threads=1
foreach celsius -40 27 125
  reset
  option temp=$celsius
  ac dec 10 100 1g
  let open_loop = v(out)/v(in)
  wrdata csa_open_loop_{$celsius}.dat open_loop
end
.endc
