wurx startup: iref and bias from all nodes at zero, dac array precharge
* gear integration, because trapezoidal rule rings on the measured diode-load currents
.option method=gear
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/wurx_iref.spice
.include ../spice/wurx_bias.spice
.include ../spice/wurx_core.spice

* light dac load, about the bank's w/l on a small gate, for the reference's own start-up
.subckt loads IDET IDAC IGAIN ICOMP VSS
xdac1 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdac2 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdac3 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdac4 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdac5 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdac6 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdac7 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdac8 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdet IDET IDET VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgain IGAIN IGAIN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcomp ICOMP ICOMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends loads

* the core's own array and detector bias, every unit on its dump switch
* UNITS is the dump rail, so its current is the sum of the array's unit currents
.subckt array UNITS GATEHI IDET IDAC IGAIN ICOMP VSS
xcore UNITS VSS VSS VSS sig repd IDET IDAC VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ GATEHI GATEHI GATEHI GATEHI GATEHI VSS VSS GATEHI VSS VSS GATEHI wurx_core
xgain IGAIN IGAIN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcomp ICOMP ICOMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends array

* one supply, EN, precharge and load set per case
.subckt case VDD VSS ENSRC PRESRC IDAC IDET IGAIN ICOMP
vblocks VDD vb 0
xbuf1 ENSRC VSS VSS VDD VDD enb sky130_fd_sc_hd__inv_1
xbuf2 enb VSS VSS VDD VDD en sky130_fd_sc_hd__inv_1
xbuf3 PRESRC VSS VSS VDD VDD pre sky130_fd_sc_hd__buf_1
xiref vb VSS en enb pre IDET IDAC wurx_iref
xbias vb VSS ibias en enb IGAIN ICOMP wurx_bias
* bench reference: 100 nA sink with 100 Mohm output resistance
iref ibias VSS 100n
rref ibias VSS 100meg
.ends case

* supply, 0 to vdd in 1 us, through 10 ohm
vsup sup 0 pwl(0 0 1u {vdd})
rsup sup vdd 10
cdec vdd 0 100p

* case a: EN rises at 5 us, light load, no precharge
ven1 ensrc1 0 pwl(0 0 4.95u 0 5.05u {vdd})
ren1 ensrc1 en1 50
vpre1 presrc1 0 0
xa vdd 0 en1 presrc1 ia_dac ia_det ia_gain ia_comp case
vada ia_dac la_dac 0
vadt ia_det la_det 0
vagn ia_gain la_gain 0
vacp ia_comp la_comp 0
xla la_det la_dac la_gain la_comp 0 loads

* case b: EN already high while VDD ramps, real array, precharge from 3 us to 19 us
ven2 ensrc2 0 pwl(0 0 1u {vdd})
ren2 ensrc2 en2 50
vpre2 presrc2 0 pwl(0 0 2.95u 0 3.05u {vdd} 18.95u {vdd} 19.05u 0)
rpre2 presrc2 pre2 50
xb vdd 0 en2 pre2 ib_dac ib_det ib_gain ib_comp case
vbda ib_dac lb_dac 0
xlb vdd vdd ib_det lb_dac ib_gain ib_comp 0 array

* case c: EN held low, real array
ven3 ensrc3 0 0
ren3 ensrc3 en3 50
vpre3 presrc3 0 0
xc vdd 0 en3 presrc3 ic_dac ic_det ic_gain ic_comp case
vcda ic_dac lc_dac 0
xlc vdd vdd ic_det lc_dac ic_gain ic_comp 0 array

* case d: EN rises at 5 us, real array, precharge as the logic drives it, EN low again at 132 us
* own supply, so its enable and test steps do not reach case a's settling through the 10 ohm
vsup4 sup4 0 pwl(0 0 1u {vdd})
rsup4 sup4 vdd4 10
cdec4 vdd4 0 100p
ven4 ensrc4 0 pwl(0 0 4.95u 0 5.05u {vdd} 131.95u {vdd} 132.05u 0)
ren4 ensrc4 en4 50
vpre4 presrc4 0 pwl(0 0 6.95u 0 7.05u {vdd} 22.95u {vdd} 23.05u 0)
rpre4 presrc4 pre4 50
xd vdd4 0 en4 pre4 id_dac id_det id_gain id_comp case
vunits vdd4 units 0
xld units vdd4 id_det id_dac id_gain id_comp 0 array
* 2 % test step into the array gate at 95 us, for its small-signal time constant
itest 0 id_dac pwl(0 0 94.95u 0 95.05u 1.4n)
rtest id_dac 0 10g

.control
set num_threads=1
save vdd xa.en xd.pre v(id_dac) v(ic_dac) i(vada) i(vadt) i(vagn) i(vacp) i(vbda) i(vcda) i(vunits)
+ i(v.xa.vblocks) i(v.xc.vblocks)
tran 10n 143u 0 20n uic

* every measure starts from an impossible value and is checked, since a failed one keeps its old value
let failed = 0
let vdd_final = 1e3
let t_en = 1e3
let idac_final = 1e3
let idet_final = 1e3
let igain_final = 1e3
let icomp_final = 1e3
let idd_final = 1e3
let idacb_final = 1e3
let idac_off = 1e3
let idd_off = 1e3
let t_out = 1e3
let band_tail = 1e3
let t_release = 1e3
let units_final = 1e3
let units_vote = 1e3
let units_held = 1e3
let units_stepped = 1e3
let t_step = 1e3
let vdac_off = 1e3
let vdac_gap = 1e3

meas tran vdd_final avg v(vdd) from=70u to=80u
let half = vdd_final / 2
meas tran t_en when v(xa.en)=half rise=1
meas tran idac_final avg i(vada) from=70u to=80u
meas tran idet_final avg i(vadt) from=70u to=80u
meas tran igain_final avg i(vagn) from=70u to=80u
meas tran icomp_final avg i(vacp) from=70u to=80u
meas tran idd_final avg i(v.xa.vblocks) from=70u to=80u
meas tran idacb_final avg i(vbda) from=70u to=80u
meas tran idac_off avg i(vcda) from=70u to=80u
meas tran idd_off avg i(v.xc.vblocks) from=70u to=80u
if vdd_final = 1e3 | t_en = 1e3 | idac_final = 1e3 | idet_final = 1e3 | igain_final = 1e3
  let failed = failed + 1
end
if icomp_final = 1e3 | idd_final = 1e3 | idacb_final = 1e3 | idac_off = 1e3 | idd_off = 1e3
  let failed = failed + 1
end
if failed > 0
  echo "startup: a final-value measure failed"
end

* both start cases must reach a running reference
if idac_final < 1n
  let failed = failed + 1
  echo "startup: IDAC did not start with EN rising after the ramp"
end
if idacb_final < 1n
  let failed = failed + 1
  echo "startup: IDAC did not start with EN high during the ramp"
end

* settled: last exit from the 1 % band around the final value
let band = abs(i(vada) / idac_final - 1)
meas tran t_out when band=0.01 fall=last
meas tran band_tail max band from=60u to=80u
if band_tail > 0.01
  let failed = failed + 1
  echo "startup: IDAC still moves by more than 1 % after 60 us"
end
if t_out = 1e3 | t_out < t_en
  let failed = failed + 1
  echo "startup: settling measure failed"
end

* array case: unit current at the first msb vote, 33 us after the precharge ends
meas tran t_release when v(xd.pre)=half fall=1
meas tran units_final avg i(vunits) from=85u to=95u
if t_release = 1e3 | units_final = 1e3
  let failed = failed + 1
  echo "startup: precharge release or final array current not found"
end
let t_vote = t_release + 33e-6
let t_held = t_release - 0.5e-6
meas tran units_vote find i(vunits) at=$&t_vote
meas tran units_held find i(vunits) at=$&t_held
if units_vote = 1e3 | units_held = 1e3 | units_final = 0
  let failed = failed + 1
  echo "startup: array current measure failed"
end

* small-signal time constant of the array gate from the test step
meas tran units_stepped avg i(vunits) from=125u to=130u
let step_target = units_final + 0.632 * (units_stepped - units_final)
meas tran t_step when i(vunits)=step_target rise=1 from=95u
if units_stepped = 1e3 | t_step = 1e3 | units_stepped < units_final * 1.005
  let failed = failed + 1
  echo "startup: the array current does not follow the test step"
end

* array discharged while EN is low, at the end of a 10 us gap and with EN held low
meas tran vdac_gap find v(id_dac) at=142u
meas tran vdac_off avg v(ic_dac) from=70u to=80u
if vdac_gap = 1e3 | vdac_off = 1e3
  let failed = failed + 1
  echo "startup: IDAC voltage measure failed"
end

if failed = 0
  let settle_us = (t_out - t_en) * 1e6
  let idac_na = idac_final * 1e9
  let idet_na = idet_final * 1e9
  let igain_na = igain_final * 1e9
  let icomp_na = icomp_final * 1e9
  let idd_bias_ua = idd_final * 1e6
  let idac_en_high_na = idacb_final * 1e9
  let idac_off_na = idac_off * 1e9
  let idd_off_na = idd_off * 1e9
  let idac_error_msb_pct = (units_vote / units_final - 1) * 100
  let idac_precharge_pct = (units_held / units_final - 1) * 100
  let idac_tau_us = (t_step - 95e-6) * 1e6
  let idac_release_taus = 33 / idac_tau_us
  let idac_array_na = units_final * 1e9
  let idac_gap_mv = vdac_gap * 1e3
  let idac_off_mv = vdac_off * 1e3
  echo "settle_us = $&settle_us"
  echo "idac_na = $&idac_na"
  echo "idet_na = $&idet_na"
  echo "igain_na = $&igain_na"
  echo "icomp_na = $&icomp_na"
  echo "idd_bias_ua = $&idd_bias_ua"
  echo "idac_en_high_na = $&idac_en_high_na"
  echo "idac_off_na = $&idac_off_na"
  echo "idd_off_na = $&idd_off_na"
  echo "idac_error_msb_pct = $&idac_error_msb_pct"
  echo "idac_precharge_pct = $&idac_precharge_pct"
  echo "idac_tau_us = $&idac_tau_us"
  echo "idac_release_taus = $&idac_release_taus"
  echo "idac_array_na = $&idac_array_na"
  echo "idac_gap_mv = $&idac_gap_mv"
  echo "idac_off_mv = $&idac_off_mv"
else
  echo "startup: $&failed checks failed, no figures printed"
end
.endc
.end
