.param av=1 ai=0

* supplies and reference
vdd vdd 0 {vdd}
vref vref 0 0.4

* two copies of the shaper, each with its own bias current and csa-like source, so that
* the one excitation can run in both at once: the amplifier loop is opened at the
* amplifier output, the servo loop at the amplifier's plus input
iib1 ib1 0 5u
vcsa1 csa1 0 1.02
rcsa1 csa1 in1 2k
ccsa1 in1 0 1.4p
xbias1 ib1 nbias1 sbias1 vdd 0 shaper_bias
xnetwork1 in1 sum1 return1 0 shaper_network
xamplifier1 servo1 sum1 drive1 nbias1 vdd 0 shaper_amplifier
xhold1 return1 ib1 hold1 hold_n1 base1 held1 vdd 0 shaper_hold
xservo1 base1 vref servo1 sbias1 vdd 0 nbias1 hold1 hold_n1 shaper_servo
cload1 return1 0 110f
vmb1 return1 drive1 dc 0 ac {av}
imb1 0 drive1 dc 0 ac {ai}

iib2 ib2 0 5u
vcsa2 csa2 0 1.02
rcsa2 csa2 in2 2k
ccsa2 in2 0 1.4p
xbias2 ib2 nbias2 sbias2 vdd 0 shaper_bias
xnetwork2 in2 sum2 out2 0 shaper_network
xamplifier2 return2 sum2 out2 nbias2 vdd 0 shaper_amplifier
xhold2 out2 ib2 hold2 hold_n2 base2 held2 vdd 0 shaper_hold
xservo2 base2 vref drive2 sbias2 vdd 0 nbias2 hold2 hold_n2 shaper_servo
cload2 out2 0 110f
vmb2 return2 drive2 dc 0 ac {av}
imb2 0 drive2 dc 0 ac {ai}

* the operating point's guess: both copies tracking, with the output at vref and the servo near its
* typical value. From the supply and bias alone the DC solver also finds a state in which the output
* sits near 1.6 V, the tracker switch clips base and the servo's pair is starved, and it landed there at tt
.nodeset v(base1)=0.4 v(base2)=0.4 v(return1)=0.4 v(drive1)=0.4 v(out2)=0.4
.nodeset v(servo1)=0.92 v(drive2)=0.92 v(return2)=0.92 v(sum1)=0.92 v(sum2)=0.92
.nodeset v(in1)=1.02 v(in2)=1.02 v(ib1)=0.68 v(ib2)=0.68 v(nbias1)=0.633 v(nbias2)=0.633
.nodeset v(sbias1)=0.907 v(sbias2)=0.907 v(hold1)=0 v(hold2)=0
.nodeset v(xservo1.tail)=1.15 v(xservo1.left)=0.337 v(xservo1.right)=0.337 v(xservo1.turn)=1.0
.nodeset v(xservo1.drive)=0.92 v(xservo1.dummy)=0.92 v(xservo1.follower)=0.334 v(xservo1.copy)=0.81
.nodeset v(xservo2.tail)=1.15 v(xservo2.left)=0.337 v(xservo2.right)=0.337 v(xservo2.turn)=1.0
.nodeset v(xservo2.drive)=0.92 v(xservo2.dummy)=0.92 v(xservo2.follower)=0.334 v(xservo2.copy)=0.81

.control
set num_threads=1
ac dec 20 0.01 1g
let amplifier_tv = -v(drive1)/v(return1)
let servo_tv = -v(drive2)/v(return2)
set voltage_plot = $curplot
alterparam av=0
alterparam ai=1
reset
ac dec 20 0.01 1g
let tv = {$voltage_plot}.amplifier_tv
let ti = (1 + i(vmb1))/(-i(vmb1))
wrdata mb_shaper_amp.dat tv ti
let tv = {$voltage_plot}.servo_tv
let ti = (1 + i(vmb2))/(-i(vmb2))
wrdata mb_shaper_servo.dat tv ti
.endc
