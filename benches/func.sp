whole channel at a corner: trim, then a short detector pulse train with 10 nA leakage

.include channel_tb.spice
.include func_train.spice

.control
set num_threads=1
save v(hit) v(qdet) v(done) v(rnd) v(c0) v(c1) v(c2) v(c3) v(c4) v(in) v(xchannel.csa_out) v(xchannel.sh_out) v(xchannel.vth)
tran 5n 230u 0 20n
wrdata flags.dat v(hit) v(qdet) v(done) v(rnd) v(c0) v(c1) v(c2) v(c3) v(c4)
.endc
.end
