wurx dac mismatch: bit, half-unit, quarter-unit and reference currents of one sample

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/wurx_iref.spice
.include ../spice/wurx_core.spice

vvdd vdd 0 1.8

* enable at 1 us, precharge as the logic drives it
ven ensrc 0 pwl(0 0 1u 0 1.1u 1.8)
ren ensrc en 50
xen1 en 0 0 vdd vdd enb sky130_fd_sc_hd__inv_1
xen2 enb 0 0 vdd vdd eng sky130_fd_sc_hd__inv_1
vpre presrc 0 pwl(0 0 3u 0 3.1u 1.8 19u 1.8 19.1u 0)
rpre presrc pre 50
xpre pre 0 0 vdd vdd preg sky130_fd_sc_hd__buf_1
xiref vdd 0 eng enb preg idet idac wurx_iref
vidac idac idac_core 0

* every destination held at a detector output level, so the loads carry no current
* a bit with all its switches off has a floating drain and carries no current
vsig sig 0 1.0
vrep rep 0 1.0
vrail rail 0 1.0

* first window: bit 0 to sig, bit 1 to rep, bit 2 to the dump
* second window: bit 3 to sig, bit 4 to rep, half unit to the dump
* third window: quarter unit to the dump
vfirst first 0 pwl(0 0 0.1u 1.8 70u 1.8 70.1u 0)
vsecond second 0 pwl(0 0 70u 0 70.1u 1.8 110u 1.8 110.1u 0)
vthird third 0 pwl(0 0 110u 0 110.1u 1.8)
xcore rail 0 0 0 sig rep idet idac_core
+ 0 second 0 0 first
+ second 0 0 first 0
+ 0 0 first 0 0
+ 0 0 second
+ 0 0 third wurx_core

.control
set num_threads=1
save i(vidac) i(vsig) i(vrep) i(vrail)
tran 20n 150u 0 50n

* every measure starts from an impossible value and is checked, since a failed one keeps its old value
let failed = 0
let idac_first = 1e3
let idac_second = 1e3
let bit0 = 1e3
let bit1 = 1e3
let bit2 = 1e3
let bit3 = 1e3
let bit4 = 1e3
let half = 1e3
let idac_third = 1e3
let quarter = 1e3
meas tran idac_first avg i(vidac) from=60u to=70u
meas tran bit0 avg i(vsig) from=60u to=70u
meas tran bit1 avg i(vrep) from=60u to=70u
meas tran bit2 avg i(vrail) from=60u to=70u
meas tran idac_second avg i(vidac) from=100u to=110u
meas tran bit3 avg i(vsig) from=100u to=110u
meas tran bit4 avg i(vrep) from=100u to=110u
meas tran half avg i(vrail) from=100u to=110u
meas tran idac_third avg i(vidac) from=140u to=150u
meas tran quarter avg i(vrail) from=140u to=150u
if idac_first = 1e3 | idac_second = 1e3 | bit0 = 1e3 | bit1 = 1e3 | bit2 = 1e3
  let failed = failed + 1
end
if bit3 = 1e3 | bit4 = 1e3 | half = 1e3 | idac_third = 1e3 | quarter = 1e3
  let failed = failed + 1
end

* sources deliver the bit currents, so they read negative
if failed = 0
  let idac_first_na = idac_first * 1e9
  let idac_second_na = idac_second * 1e9
  let bit0_na = -bit0 * 1e9
  let bit1_na = -bit1 * 1e9
  let bit2_na = -bit2 * 1e9
  let bit3_na = -bit3 * 1e9
  let bit4_na = -bit4 * 1e9
  let half_na = -half * 1e9
  let idac_third_na = idac_third * 1e9
  let quarter_na = -quarter * 1e9
  echo "idac_first_na = $&idac_first_na"
  echo "idac_second_na = $&idac_second_na"
  echo "bit0_na = $&bit0_na"
  echo "bit1_na = $&bit1_na"
  echo "bit2_na = $&bit2_na"
  echo "bit3_na = $&bit3_na"
  echo "bit4_na = $&bit4_na"
  echo "half_na = $&half_na"
  echo "idac_third_na = $&idac_third_na"
  echo "quarter_na = $&quarter_na"
else
  echo "dac_mismatch: $&failed measures failed, no figures printed"
end
.endc
.end
