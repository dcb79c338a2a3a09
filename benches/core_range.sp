wurx core range: trim dac reach at the detector outputs, drawn core alone

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/wurx_core.spice

vvdd vdd 0 {vdd}

* bias currents from a fixed 1.8 V through kit poly, so they fall as the loads rise
* 12.9 Mohm sets 0.1 uA into the detector diode, 19.4 Mohm about 70 nA into the dac reference
vset set 0 1.8
xrdet set idet 0 sky130_fd_pr__res_high_po w=0.35 l=12900
xrdac set idac 0 sky130_fd_pr__res_high_po w=0.35 l=19450

* detector outputs loaded as the input network loads them
xcsig sig 0 sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
xcrep repd 0 sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5

* codes: magnitude 0 on the dump, 31 on the replica side, 31 on the signal side
vdump dumpsrc 0 pwl(0 {vdd} 40u {vdd} 40.1u 0)
vrep repsrc 0 pwl(0 0 40u 0 40.1u {vdd} 80u {vdd} 80.1u 0)
vsig sigsrc 0 pwl(0 0 80u 0 80.1u {vdd})
rs4 sigsrc s4 50
rs3 sigsrc s3 50
rs2 sigsrc s2 50
rs1 sigsrc s1 50
rs0 sigsrc s0 50
rr4 repsrc r4 50
rr3 repsrc r3 50
rr2 repsrc r2 50
rr1 repsrc r1 50
rr0 repsrc r0 50
rd4 dumpsrc d4 50
rd3 dumpsrc d3 50
rd2 dumpsrc d2 50
rd1 dumpsrc d1 50
rd0 dumpsrc d0 50

* half and quarter units stay on the dump
vhalf halfsrc 0 {vdd}
rhs 0 hs 50
rhr 0 hr 50
rhd halfsrc hd 50
rqs 0 qs 50
rqr 0 qr 50
rqd halfsrc qd 50

xcore vdd 0 idet idet sig repd idet idac s4 s3 s2 s1 s0 r4 r3 r2 r1 r0 d4 d3 d2 d1 d0 hs hr hd qs qr qd wurx_core

.control
set num_threads=1
save v(sig) v(repd)
tran 50n 120u
let diff = v(sig) - v(repd)

* every measure starts from an impossible value and is checked, since a failed one keeps its old value
let code0 = 1e3
let rep31 = 1e3
let sig31 = 1e3
meas tran code0 avg diff from=30u to=40u
meas tran rep31 avg diff from=70u to=80u
meas tran sig31 avg diff from=110u to=120u

* a window past the end of the run averages to zero without failing
let stop = time[length(time) - 1]
if code0 = 1e3 | rep31 = 1e3 | sig31 = 1e3 | stop < 119.9u
  echo "core_range: a measure failed, no figures printed"
else
  * a unit sunk at the replica drain lifts sig - repd, so both reaches are positive when the sides are right
  let reach_pos_mv = (rep31 - code0) * 1e3
  let reach_neg_mv = (code0 - sig31) * 1e3
  let reach_mv = reach_pos_mv
  if reach_neg_mv < reach_mv
    let reach_mv = reach_neg_mv
  end
  let lsb_mv = (rep31 - sig31) * 1e3 / 62
  echo "reach_mv = $&reach_mv"
  echo "reach_pos_mv = $&reach_pos_mv"
  echo "reach_neg_mv = $&reach_neg_mv"
  echo "lsb_mv = $&lsb_mv"
end
.endc
.end
