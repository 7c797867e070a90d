dac step against temperature: vth - vref_sh at code 31 and rnd 1, from -40 to 125 c

* the blocks' own input diodes on the sunk currents
XLC ib_csa ib_csa vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=5
XLL ib_lcc ib_lcc vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=28 nf=4
XLS ib_sh ib_sh vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=4

vdd vdd 0 {vdd}
xbias vdd 0 vbg vref_sh ib_csa ib_lcc ib_sh ib_disc iref bias
xcore vref_sh vref_sh iref ib_disc high high high high high high hit vth vdd 0 tcore
vhigh high 0 {vdd}

.nodeset v(xbias.pb)=1.04 v(xbias.na)=0.66 v(xbias.nb)=0.66 v(xbias.nc)=0.66 v(xbias.ng)=0.65 v(xbias.nt)=0.68
+ v(vbg)=0.71

.control
set num_threads=1
foreach kelvin 233.15 300.15 398.15
  reset
  let celsius = $kelvin - 273.15
  option temp=$&celsius
  op
  let step = v(vth) - v(vref_sh)
  let bandgap = v(vbg)
  print celsius step bandgap >> dac.txt
end
.endc
.end
