wurx clamp: sig clamp current with the port quiet and its level below the quiet sig

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/wurx_core.spice
.include ../spice/wurx_input.spice
.include ../spice/wurx_iref.spice
.include ../spice/wurx_bias.spice
.include ../spice/wurx_gain.spice
.include port_network.inc
.csparam supply={vdd}

vvdd vdd 0 {vdd}

* bench bias source, finite output resistance
iibias ibias 0 100n
ribias ibias 0 100meg

* quiet rf port behind the off-chip network
xport 0 rfin wurx_port
cpad rfin 0 200f

* references running, dac at code 0, bypass open
* for the start-up transient from zero, EN falls 1 ns after 0 and rises at 2 us, and the gate
* bypass runs from 4 to 20 us as the logic drives it
ven en 0 pwl(0 {vdd} 1n 0 2u 0 2.1u {vdd})
venb enb 0 pwl(0 0 1n {vdd} 2u {vdd} 2.1u 0)
vbyp byp 0 pwl(0 0 4u 0 4.1u {vdd} 20u {vdd} 20.1u 0)
vlow low 0 0
vhigh high 0 {vdd}
xiref vdd 0 en enb byp idet idac wurx_iref
xbias vdd 0 ibias en enb igain icomp wurx_bias
xcore vdd 0 rfg repg sig repd idet idac low low low low low low low low low low high high high high high low low high low low high wurx_core
xgain vdd 0 sig ref igain gainp gainn wurx_gain

* the input block's supply carries only the clamp
vclamp vdd clamp_supply 0
xinput clamp_supply 0 rfin idet byp rfg repg sig repd ref wurx_input

* bench sink at sig pulls it down past the clamp
vsink sig sink 0
isink sink 0 dc 0

.control
set num_threads=1
op
let sig_quiet = v(sig)
let ref_quiet = v(ref)
let clamp_quiet = i(vclamp)
let clamp_leak_pa = clamp_quiet * 1e12
echo "sig_quiet_v = $&sig_quiet"
echo "ref_quiet_v = $&ref_quiet"
echo "clamp_leak_pa = $&clamp_leak_pa"
set quiet_sig = $&sig_quiet
set quiet_clamp = $&clamp_quiet

* sink up to 1.5 uA; the level is the drop at which the clamp carries as much as the load
dc isink 10n 1.5u 10n
let clamp_current = i(vclamp) - $quiet_clamp
let share = clamp_current / i(vsink)
let level_drop = $quiet_sig - v(sig)
meas dc clamp_level find level_drop when share = 0.5 cross = 1
let clamp_level_mv = clamp_level * 1e3
echo "clamp_level_mv = $&clamp_level_mv"

* bias node from zero: enable rising to IDET staying within 0.1 mV of its level at 60 us
tran 50n 60u uic
meas tran bias_final avg v(idet) from=58u to=60u
let bias_error = abs(v(idet) - bias_final)
meas tran bias_settled when bias_error = 1e-4 fall = last
let bias_settle_us = (bias_settled - 2.05e-6) * 1e6
echo "bias_settle_us = $&bias_settle_us"
.endc
.end
