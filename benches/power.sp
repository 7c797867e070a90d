supply power of the channel at rest

.include channel_tb.spice
.param force=1 forced_code=15 clock_cycles=0
vqdet qdet 0 0

.control
set num_threads=1
save v(vdd_source) i(vsupply) v(fe_source) i(vsupply_fe) i(vfront)
tran 10n 30u
let supply_power = -v(vdd_source)*i(vsupply) - v(fe_source)*i(vsupply_fe)
meas tran power_avg avg supply_power from=20u to=30u
meas tran front_avg avg i(vfront) from=20u to=30u
let uw = power_avg*1e6
let front_ua = front_avg*1e6
print uw front_ua
.endc
.end
