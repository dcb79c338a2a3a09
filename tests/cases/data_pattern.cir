data line for the measurement tests
* 10111010 at 100 kb/s from 20 us, one bit off the 10110010 the tests expect
vdata raw 0 pwl(0 0 20u 0 20.05u 1.8 30u 1.8 30.05u 0 40u 0 40.05u 1.8 70u 1.8 70.05u 0 80u 0 80.05u 1.8 90u 1.8 90.05u 0)
rout raw data 1k
cload data 0 20f
.control
set num_threads=1
tran 1u 110u
set wr_singlescale
set wr_vecnames
wrdata data_pattern.txt v(data)
.endc
.end
