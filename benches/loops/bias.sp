* three copies, each opened at one loop: bandgap ota (pb), ptat extraction (ng), tdac vref buffer (fb)
* every copy starts from a nodeset at the started point, since the start-up is left out
* the drawn core is extracted flat, so the buffer loop is opened on the schematic of tdac_buffer
.include $ROOT/build/netlist/tdac.spice

* the blocks' own input diodes on the sunk currents
.subckt loop_loads vdd vss vbg vref_sh ib_csa ib_lcc ib_sh ib_disc iref
XLC ib_csa ib_csa vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=5
XLL ib_lcc ib_lcc vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=28 nf=4
XLS ib_sh ib_sh vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=4
XLD ib_disc ib_disc vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=2
XLI iref iref vdd vdd sky130_fd_pr__pfet_01v8_lvt L=15 W=5.5 nf=1
XGB vss vbg vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
XGR vss vref_sh vss vss sky130_fd_pr__pfet_01v8_lvt L=8 W=8 nf=1
.ends

vdd vdd 0 {vdd}

* bandgap loop, opened at the mirror gate
xcore1 pbr ng1 na1 nb1 nc1 nt1 vbg1 vrs1 c1 l1 s1 d1 i1 vdd 0 bias_core
xbg1 nb1 na1 pbf nt1 vdd 0 bias_ota
xpt1 nc1 na1 ng1 nt1 vdd 0 bias_ota
XMS3 pbr 0 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1
xl1 vdd 0 vbg1 vrs1 c1 l1 s1 d1 i1 loop_loads
vmb1 pbr pbf dc 0 ac 1
imb1 0 pbf dc 0 ac 0

* ptat loop, opened at the output mirror gate
xcore2 pb2 ngr na2 nb2 nc2 nt2 vbg2 vrs2 c2 l2 s2 d2 i2 vdd 0 bias_core
xbg2 nb2 na2 pb2 nt2 vdd 0 bias_ota
xpt2 nc2 na2 ngf nt2 vdd 0 bias_ota
XMS3B pb2 0 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1
xl2 vdd 0 vbg2 vrs2 c2 l2 s2 d2 i2 loop_loads
vmb2 ngr ngf dc 0 ac 1
imb2 0 ngf dc 0 ac 0

* vref buffer, opened between its output and its input, with the units of code 15, rnd and the pedestal on
vref3 vref3 0 0.4
iref3 iref3 0 0.97u
xbuf3 vref3 fbr vb3 iref3 vdd 0 tdac_buffer
vmb3 fbr vb3 dc 0 ac 1
imb3 0 vb3 dc 0 ac 0
XD1 iref3 iref3 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=15 W=5.5 nf=1
xu1 iref3 vdd 0 vth3 vb3 vdd tdac_unit
xu2 iref3 vdd 0 vth3 vb3 vdd tdac_unit
xu3 iref3 vdd 0 vth3 vb3 vdd tdac_unit
xu4 iref3 vdd 0 vth3 vb3 vdd tdac_unit
xu5 iref3 vdd 0 vth3 vb3 vdd tdac_unit
xu6 iref3 vdd 0 vth3 vb3 vdd tdac_unit
xu7 iref3 vdd 0 vth3 vb3 vdd tdac_unit
xu8 iref3 vdd 0 vth3 vb3 vdd tdac_unit
xu9 iref3 vdd 0 vth3 vb3 vdd tdac_unit
xu10 iref3 vdd 0 vth3 vb3 vdd tdac_unit
xu11 iref3 vdd 0 vth3 vb3 vdd tdac_unit
xu12 iref3 vdd 0 vth3 vb3 vdd tdac_unit
xu13 iref3 vdd 0 vth3 vb3 vdd tdac_unit
xu14 iref3 vdd 0 vth3 vb3 vdd tdac_unit
xu15 iref3 vdd 0 vth3 vb3 vdd tdac_unit
xu16 iref3 0 vdd vth3 vb3 vdd tdac_unit
xu17 iref3 0 vdd vth3 vb3 vdd tdac_unit
xu18 iref3 0 vdd vth3 vb3 vdd tdac_unit
xu19 iref3 0 vdd vth3 vb3 vdd tdac_unit
xu20 iref3 0 vdd vth3 vb3 vdd tdac_unit
xu21 iref3 0 vdd vth3 vb3 vdd tdac_unit
xu22 iref3 0 vdd vth3 vb3 vdd tdac_unit
xu23 iref3 0 vdd vth3 vb3 vdd tdac_unit
xu24 iref3 0 vdd vth3 vb3 vdd tdac_unit
xu25 iref3 0 vdd vth3 vb3 vdd tdac_unit
xu26 iref3 0 vdd vth3 vb3 vdd tdac_unit
xu27 iref3 0 vdd vth3 vb3 vdd tdac_unit
xu28 iref3 0 vdd vth3 vb3 vdd tdac_unit
xu29 iref3 0 vdd vth3 vb3 vdd tdac_unit
xu30 iref3 0 vdd vth3 vb3 vdd tdac_unit
xu31 iref3 0 vdd vth3 vb3 vdd tdac_unit
xhalf3 iref3 vdd 0 vth3 vb3 vdd tdac_half
xp1 iref3 vdd 0 vth3 vb3 vdd tdac_unit
xp2 iref3 vdd 0 vth3 vb3 vdd tdac_unit
xp3 iref3 vdd 0 vth3 vb3 vdd tdac_unit
xp4 iref3 vdd 0 vth3 vb3 vdd tdac_unit
XRTH vb3 vth3 0 sky130_fd_pr__res_high_po W=0.35 L=23.5
cw3 vth3 0 60f

.nodeset v(na1)=0.66 v(nb1)=0.66 v(nc1)=0.66 v(pbr)=1.04 v(pbf)=1.04 v(ng1)=0.65 v(nt1)=0.68 v(vbg1)=0.71
+ v(xcore1.e3)=0.67 v(na2)=0.66 v(nb2)=0.66 v(nc2)=0.66 v(pb2)=1.04 v(ngr)=0.65 v(ngf)=0.65 v(nt2)=0.68
+ v(vbg2)=0.71 v(xcore2.e3)=0.67 v(vb3)=0.4 v(fbr)=0.4

.control
set num_threads=1
op
let started = (v(vbg1) gt 0.6) & (v(vbg2) gt 0.6) & (v(vbg1) lt 0.85) & (v(vbg2) lt 0.85) & (abs(v(vb3) - 0.4) lt 0.01)
if started = 0
  echo "loop bench: no started operating point"
  quit 1
end

* voltage injection
ac dec 20 1 1g
let tv1 = -v(pbf)/v(pbr)
let tv2 = -v(ngf)/v(ngr)
let tv3 = -v(vb3)/v(fbr)

* current injection
alter @vmb1[acmag]=0
alter @vmb2[acmag]=0
alter @vmb3[acmag]=0
alter @imb1[acmag]=1
alter @imb2[acmag]=1
alter @imb3[acmag]=1
ac dec 20 1 1g
let tv = ac1.tv1
let ti = (1 + i(vmb1))/(-i(vmb1))
wrdata mb_bias_bg.dat tv ti
let tv = ac1.tv2
let ti = (1 + i(vmb2))/(-i(vmb2))
wrdata mb_bias_ptat.dat tv ti
let tv = ac1.tv3
let ti = (1 + i(vmb3))/(-i(vmb3))
wrdata mb_tdac_buffer.dat tv ti
.endc
