wurx strong: the analog chain at the calibrated code, the 8-bit pattern at -20 dBm

.param rf_dbm=-20
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/wurx_core.spice
.include ../spice/wurx_input.spice
.include ../spice/wurx_iref.spice
.include ../spice/wurx_bias.spice
.include ../spice/wurx_gain.spice
.include ../spice/wurx_comp.spice
.include ../spice/wurx_analog.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include port_network.inc
.csparam supply={vdd}
.param rf_amplitude={sqrt(8*50*1e-3*pwr(10,rf_dbm/10))}

vvdd vdd 0 {vdd}

* bench bias source, finite output resistance
iibias ibias 0 100n
ribias ibias 0 100meg

* ook source behind the off-chip network: 01100000 from 60 us, 10 us a bit
venv envelope 0 pwl(0 0 70u 0 70.02u 1 90u 1 90.02u 0)
brf rfsource 0 v = {rf_amplitude}*v(envelope)*sin(6.283185307*868e6*time)
xport rfsource rfin wurx_port
cpad rfin 0 200f

* enable, 100 ns edge
ven enraw 0 pwl(0 0 2u 0 2.1u {vdd})
ren enraw ens 50
xen1 ens 0 0 vdd vdd enn sky130_fd_sc_hd__inv_1
xen2 enn 0 0 vdd vdd en sky130_fd_sc_hd__inv_1

* gate bypass and dac precharge as the logic drives them, 16 us from 2 us after EN
vbyp byp 0 pwl(0 0 4u 0 4.1u {vdd} 20u {vdd} 20.1u 0)

* code +3, as a calibration with no offset leaves it for the datasheet's N = 3 (bits 1 and 0 on the replica side)
* at 140 us bit 0 moves to the sig side, so the run reads its own lsb at sig
vlow low 0 0
vhigh high 0 {vdd}
vs0 s0 0 pwl(0 0 140u 0 140.1u {vdd})
vr0 r0 0 pwl(0 {vdd} 140u {vdd} 140.1u 0)
xana vdd 0 rfin ibias en byp low low low low s0 low low low high r0 high high high low low
+ low low high low low high comp wurx_analog

* data as the top level gates it, with calibration done
xcomp_buf comp 0 0 vdd vdd comp_i sky130_fd_sc_hd__buf_1
xand comp_i vdd 0 0 vdd vdd data sky130_fd_sc_hd__and2_1
xld_data data 0 0 vdd vdd data_l sky130_fd_sc_hd__inv_1

* the wake settings: at the header's tolerance IDET drifts about 3 mV up in the burst and the
* recovery reads about 10 % short
.option reltol=1e-5 trtol=20
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(data) v(xana.sig) v(xana.ref) v(xana.idet)
tran 100n 160u 0 200n
linearize
wrdata strong.txt v(data) v(xana.sig) v(xana.ref) v(xana.idet)
.endc
.end
