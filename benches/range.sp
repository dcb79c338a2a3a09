wurx range: trim dac reach and lsb at the detector output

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

vvdd vdd 0 {vdd}

* bench bias source, finite output resistance
iibias ibias 0 100n
ribias ibias 0 100meg

* quiet rf port behind the off-chip network
xport 0 rfin wurx_port
cpad rfin 0 200f

* enable, 100 ns edge
ven enraw 0 pwl(0 0 2u 0 2.1u {vdd})
ren enraw ens 50
xen1 ens 0 0 vdd vdd enn sky130_fd_sc_hd__inv_1
xen2 enn 0 0 vdd vdd en sky130_fd_sc_hd__inv_1

* gate bypass and dac precharge as the logic drives them, 16 us from 2 us after EN
vbyp byp 0 pwl(0 0 4u 0 4.1u {vdd} 20u {vdd} 20.1u 0)

* codes: 0, ref side 31, sig side 31, ref side 1, sig side 1, half unit to ref, half unit to sig,
* quarter unit to ref, quarter unit to sig, 0
vr0 r0 0 pwl(0u 0 60u 0 60.1u {vdd} 90u {vdd} 90.1u 0 120u 0 120.1u {vdd} 150u {vdd} 150.1u 0)
vs0 s0 0 pwl(0u 0 90u 0 90.1u {vdd} 120u {vdd} 120.1u 0 150u 0 150.1u {vdd} 180u {vdd} 180.1u 0)
vd0 d0 0 pwl(0u {vdd} 60u {vdd} 60.1u 0 180u 0 180.1u {vdd})
vr1 r1 0 pwl(0u 0 60u 0 60.1u {vdd} 90u {vdd} 90.1u 0)
vs1 s1 0 pwl(0u 0 90u 0 90.1u {vdd} 120u {vdd} 120.1u 0)
vd1 d1 0 pwl(0u {vdd} 60u {vdd} 60.1u 0 120u 0 120.1u {vdd})
vr2 r2 0 pwl(0u 0 60u 0 60.1u {vdd} 90u {vdd} 90.1u 0)
vs2 s2 0 pwl(0u 0 90u 0 90.1u {vdd} 120u {vdd} 120.1u 0)
vd2 d2 0 pwl(0u {vdd} 60u {vdd} 60.1u 0 120u 0 120.1u {vdd})
vr3 r3 0 pwl(0u 0 60u 0 60.1u {vdd} 90u {vdd} 90.1u 0)
vs3 s3 0 pwl(0u 0 90u 0 90.1u {vdd} 120u {vdd} 120.1u 0)
vd3 d3 0 pwl(0u {vdd} 60u {vdd} 60.1u 0 120u 0 120.1u {vdd})
vr4 r4 0 pwl(0u 0 60u 0 60.1u {vdd} 90u {vdd} 90.1u 0)
vs4 s4 0 pwl(0u 0 90u 0 90.1u {vdd} 120u {vdd} 120.1u 0)
vd4 d4 0 pwl(0u {vdd} 60u {vdd} 60.1u 0 120u 0 120.1u {vdd})
vhs hs 0 pwl(0u 0 210u 0 210.1u {vdd} 240u {vdd} 240.1u 0)
vhr hr 0 pwl(0u 0 180u 0 180.1u {vdd} 210u {vdd} 210.1u 0)
vhd hd 0 pwl(0u {vdd} 180u {vdd} 180.1u 0 240u 0 240.1u {vdd})
vqs qs 0 pwl(0u 0 300u 0 300.1u {vdd} 330u {vdd} 330.1u 0)
vqr qr 0 pwl(0u 0 270u 0 270.1u {vdd} 300u {vdd} 300.1u 0)
vqd qd 0 pwl(0u {vdd} 270u {vdd} 270.1u 0 330u 0 330.1u {vdd})

xana vdd 0 rfin ibias en byp s4 s3 s2 s1 s0 r4 r3 r2 r1 r0 d4 d3 d2 d1 d0 hs hr hd qs qr qd comp wurx_analog
xload comp 0 0 vdd vdd compb sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(xana.sig) v(xana.ref)
tran 20n 360u
let diff = v(xana.sig)-v(xana.ref)

* settled difference in each window
meas tran code0 avg diff from=55u to=60u
meas tran ref31 avg diff from=85u to=90u
meas tran sig31 avg diff from=115u to=120u
meas tran ref1 avg diff from=145u to=150u
meas tran sig1 avg diff from=175u to=180u
meas tran refhalf avg diff from=205u to=210u
meas tran sighalf avg diff from=235u to=240u
meas tran refquarter avg diff from=295u to=300u
meas tran sigquarter avg diff from=325u to=330u
meas tran code0end avg diff from=355u to=360u
meas tran sigmin min v(xana.sig) from=30u to=360u
meas tran sigmax max v(xana.sig) from=30u to=360u
meas tran refmin min v(xana.ref) from=30u to=360u
meas tran refmax max v(xana.ref) from=30u to=360u
meas tran ref0 avg v(xana.ref) from=55u to=60u
meas tran refend avg v(xana.ref) from=85u to=90u
meas tran sig0 avg v(xana.sig) from=85u to=90u
meas tran sigend avg v(xana.sig) from=115u to=120u
let reftau = ref0 + 0.632*(refend-ref0)
let sigtau = sig0 + 0.632*(sigend-sig0)
meas tran tref when v(xana.ref)=reftau fall=1 from=60u
meas tran tsig when v(xana.sig)=sigtau fall=1 from=90u

* reach as magnitudes, ref side is the positive sign
let trim_pos_mv = abs(ref31-code0)*1e3
let trim_neg_mv = abs(sig31-code0)*1e3
let lsb_pos_mv = abs(ref1-code0)*1e3
let lsb_neg_mv = abs(sig1-code0)*1e3
let lsb_mismatch_pct = 200*abs(lsb_pos_mv-lsb_neg_mv)/(lsb_pos_mv+lsb_neg_mv)
* half-unit step over the lsb step of the same side, signed so that a wrong side reads negative
let half_ratio_pos = (refhalf-code0)/(ref1-code0)
let half_ratio_neg = (sighalf-code0)/(sig1-code0)
let quarter_ratio_pos = (refquarter-code0)/(ref1-code0)
let quarter_ratio_neg = (sigquarter-code0)/(sig1-code0)
let offset_mv = code0*1e3
let drift_mv = (code0end-code0)*1e3
let low = sigmin
if refmin < low
  let low = refmin
end
let high = sigmax
if refmax > high
  let high = refmax
end
let cm_margin_low_mv = (low-0.55)*1e3
let cm_margin_high_mv = (supply-0.55-high)*1e3
let tau_ref_us = (tref-60.05u)*1e6
let tau_sig_us = (tsig-90.05u)*1e6
print trim_pos_mv trim_neg_mv lsb_pos_mv lsb_neg_mv lsb_mismatch_pct offset_mv drift_mv
print cm_margin_low_mv cm_margin_high_mv tau_ref_us tau_sig_us
print half_ratio_pos half_ratio_neg quarter_ratio_pos quarter_ratio_neg
.endc
.end
