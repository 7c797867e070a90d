hold comparator's trip level above the held baseline, by a dc sweep of the shaper output
* the comparator of shaper_hold alone: the held baseline forced at 0.4 V, the shaper output swept
* above it, at -40, 27 and 125 C; the level is where the comparator's output out2 crosses half the
* supply (it falls above the level)

vdd vdd 0 {vdd}

* the shaper's 5 uA bias diode, as in shaper_bias, sets every current of the hold cell
xdiode ib ib vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=4 mult=1 m=1
iib ib 0 5u

* the comparator's held baseline; its own switch and resistor still tie it to the swept output, so a
* source holds it
vheld held 0 0.4
vsense sense 0 0.4
xhold sense ib hold hold_n base held vdd 0 shaper_hold

.control
set num_threads=1
option temp=-40
dc vsense 0.38 0.46 0.0002
wrdata level_m40.dat v(xhold.out2)
option temp=27
dc vsense 0.38 0.46 0.0002
wrdata level_27.dat v(xhold.out2)
option temp=125
dc vsense 0.38 0.46 0.0002
wrdata level_125.dat v(xhold.out2)
.endc
.end
