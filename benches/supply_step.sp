threshold moved by a 10 uA load step on vdd at the arrival of a 4 fC pulse, with the code forced to 15

.include channel_tb.spice
.param force=1 forced_code=15 clock_cycles=0 step=0

vqdet qdet 0 pwl(0 0 20u 0 20.002u 4e-7 20.01u 4e-7 20.012u 0)
* the logic's current as it switches, drawn from vdd behind the bench's 0.5 Ohm
iload vdd 0 pwl(0 0 20u 0 20.01u {step*10u})

.control
set num_threads=1
save v(xchannel.sh_out) v(xchannel.vth)
tran 10n 26u 0 10n
let margin = v(xchannel.sh_out) - v(xchannel.vth)
meas tran base find v(xchannel.sh_out) at=19.9u
meas tran top max v(xchannel.sh_out) from=20u to=26u
meas tran quiet_peak max margin from=20u to=26u
set quiet_plot = $curplot
alterparam step=1
reset
tran 10n 26u 0 10n
let margin = v(xchannel.sh_out) - v(xchannel.vth)
meas tran stepped_peak max margin from=20u to=26u
let gain_mv_per_fc = ({$quiet_plot}.top - {$quiet_plot}.base)*1e3/4
let move_fc = -(stepped_peak - {$quiet_plot}.quiet_peak)*1e3/gain_mv_per_fc
print gain_mv_per_fc move_fc
.endc
.end
