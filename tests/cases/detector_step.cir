detector output step for the measurement tests
* sig falls 60 mV at 10 us through a 1 us pole, ref stays at the quiet level
vdrive drive 0 pwl(0 1.1 10u 1.1 10.01u 1.04)
rpole drive sig 1meg
cpole sig 0 1p
vref ref 0 1.1
.control
set num_threads=1
tran 0.5u 30u
set wr_singlescale
set wr_vecnames
wrdata detector_step.txt v(sig) v(ref)
.endc
.end
