servo transconductor's input offset, output held at the channel's level
* the shaper's servo with its shaper bias and the bias block; a source holds the output at 0.92 V and
* a ccvs drives sense until that source carries no current, so sense - vref_sh is the offset
* (tracking, so drive reaches the output through the switch)

vdd vdd 0 {vdd}
xbias vdd 0 vbg vref_sh ib_csa ib_lcc ib_sh ib_disc iref bias
vcsa ib_csa 0 1
vlcc ib_lcc 0 1
vdisc ib_disc 0 1
viref iref 0 1
xsb ib_sh nbias sbias vdd 0 shaper_bias
vhold hold 0 0
vhold_n hold_n 0 {vdd}
xservo sense vref_sh out sbias vdd 0 nbias hold hold_n shaper_servo
vout out 0 0.92
hsense sense vref_sh vout 1e10
.nodeset v(sense)=0.4
.option itl1=1000

.control
set num_threads=1
option temp=-40
op
print v(sense)-v(vref_sh)
option temp=27
op
print v(sense)-v(vref_sh)
option temp=125
op
print v(sense)-v(vref_sh)
.endc
.end
