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
xhold1 return1 ib1 hold1 hold_n1 freeze1 base1 vdd 0 shaper_hold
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
xhold2 out2 ib2 hold2 hold_n2 freeze2 base2 vdd 0 shaper_hold
xservo2 base2 vref drive2 sbias2 vdd 0 nbias2 hold2 hold_n2 shaper_servo
cload2 out2 0 110f
vmb2 return2 drive2 dc 0 ac {av}
imb2 0 drive2 dc 0 ac {ai}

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
