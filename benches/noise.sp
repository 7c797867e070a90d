noise of the channel at the shaper output, with 100 pF and 10 nA at the input

.include channel_tb.spice
.param force=1 forced_code=15 clock_cycles=0

* 3 fC gain pulse, large enough to cross the hold level
vqdet qdet 0 pwl(0 0 2u 0 2.002u 3e-7 2.01u 3e-7 2.012u 0)

* leakage shot noise: the thermal noise of rshot, held at 27 C, scaled to 2qI and copied into the input
.param rshot=1meg
rshot shot 0 {rshot} temp=27
vshot shot 0 0
fshot 0 in vshot {sqrt(2*1.602176634e-19*ileak*rshot/(4*1.380649e-23*300.15))}

* noise input reference
inoise 0 in dc 0 ac 1

.control
set num_threads=1
option sparse
op
print i(vfront) > input.txt
noise v(xchannel.sh_out) inoise dec 20 1 100meg 1
setplot noise1
wrdata spectrum.dat onoise_spectrum
setplot noise2
print all > devices.txt
save v(xchannel.sh_out) v(xchannel.hold)
tran 5n 8u 0 20n
wrdata gain.dat v(xchannel.sh_out) v(xchannel.hold)
.endc
.end
