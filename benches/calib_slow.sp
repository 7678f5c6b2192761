calib_slow: whole circuit, 100 us range, reset to lock and 13 periods after

.param tref=100u rng=0
.include $ROOT/benches/calib.spice

.control
set num_threads=1
save v(out) v(lock) v(fail) v(done) v(rst_n) v(tref) v(xdut.xcore.vh) i(vvdd) i(vvddd) i(vbias)
stop when v(done) > 0.6
tran 50n 16m 0 200n
rusage tranpoints accept rejected traniter trantime
wrdata calib.dat v(out) v(lock) v(fail) v(rst_n) v(tref) v(xdut.xcore.vh) i(vvdd) i(vvddd) i(vbias)
.endc
.end
