.csparam supply={vdd}
.param rf_amplitude={sqrt(8*50*1e-3*pwr(10,rf_dbm/10))}
.csparam source_amplitude={rf_amplitude*1e3}

vvdd vdd 0 {vdd}

* bench bias source, finite output resistance
iibias ibias 0 100n
ribias ibias 0 100meg

* ook source, open-circuit amplitude from available power
* rf only inside the one bits: 01100000 from 260 us, 10 us a bit
* a run of two ones, then zeros for the recovery; every carrier microsecond costs minutes of simulation
venv envelope 0 pwl(0 0 270u 0 270.02u 1 290u 1 290.02u 0)
brf rfsource 0 v = {rf_amplitude}*v(envelope)*sin(6.283185307*868e6*time)
* port and off-chip network
.include port_network.inc
xport rfsource rfin wurx_port

* clock, enable, threshold from the deck's own threshold parameter
vclk clksource 0 pulse(0 {vdd} 0 5n 5n 495n 1u)
rclk clksource clk 50
ven ensource 0 pwl(0 0 5u 0 5.1u {vdd})
ren ensource en 50
vthr2 thr2 0 {vdd*floor(threshold/4)}
vthr1 thr1 0 {vdd*(floor(threshold/2)-2*floor(threshold/4))}
vthr0 thr0 0 {vdd*(threshold-2*floor(threshold/2))}

xdut vdd 0 rfin ibias clk en thr2 thr1 thr0 data cal_done trim5 trim4 trim3 trim2 trim1 trim0 trim_h wurx_top

* output loads
xld_data data 0 0 vdd vdd data_l sky130_fd_sc_hd__inv_1
xld_cal cal_done 0 0 vdd vdd cal_l sky130_fd_sc_hd__inv_1
xld_t5 trim5 0 0 vdd vdd t5_l sky130_fd_sc_hd__inv_1
xld_t4 trim4 0 0 vdd vdd t4_l sky130_fd_sc_hd__inv_1
xld_t3 trim3 0 0 vdd vdd t3_l sky130_fd_sc_hd__inv_1
xld_t2 trim2 0 0 vdd vdd t2_l sky130_fd_sc_hd__inv_1
xld_t1 trim1 0 0 vdd vdd t1_l sky130_fd_sc_hd__inv_1
xld_t0 trim0 0 0 vdd vdd t0_l sky130_fd_sc_hd__inv_1
xld_th trim_h 0 0 vdd vdd th_l sky130_fd_sc_hd__inv_1

* newton tolerance 1e-5, else the rf gate's mean drifts and the step reads high
* truncation tolerance near the header's with trtol 20, over the bridges' forced 1
.option reltol=1e-5
.control
set num_threads=1
set xtrtol=20
set wr_singlescale
set wr_vecnames
save v(data) v(cal_done) v(en) v(xdut.xana.sig) v(xdut.xana.ref) v(xdut.xana.rfg) i(vvdd) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(trim_h)
tran 100n 350u 0 200n
linearize
wrdata wake.txt v(en) v(cal_done) v(data) v(xdut.xana.sig) v(xdut.xana.ref) v(xdut.xana.rfg) i(vvdd) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(trim_h)
echo "source_amplitude_mv = $&source_amplitude"
.endc
