wurx noise: gain stage and comparator referred to SIG, and their delay

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/wurx_gain.spice
.include ../spice/wurx_comp.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.csparam vsupply={vdd}

vdd vdd 0 {vdd}

* bias, 100 nA into each block through a pmos mirror
ibias pgate 0 100n
xpdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpgain ibgain pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcomp ibcomp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* detector outputs
* the 1.4 Mohm source resistors are noiseless: the detector's own noise is budgeted apart
vsig sigsrc 0 dc {vdd-0.7} ac 1 pulse({vdd-0.7} {vdd-0.7} 5u 10n 10n 10u 40u)
rsig sigsrc sig 1.4meg noisy=0
csig sig 0 0.7p
vref refsrc 0 {vdd-0.7}
rref refsrc ref 1.4meg noisy=0
cref ref 0 0.32p

xgain vdd 0 sig ref ibgain outp outn wurx_gain
xcomp vdd 0 outp outn ibcomp cout wurx_comp
xand cout vdd 0 0 vdd vdd data sky130_fd_sc_hd__and2_1
xbuf cout 0 0 vdd vdd cbuf sky130_fd_sc_hd__buf_1

* poly noise check
vcheck checksrc 0 0 ac 1
xrcheck checksrc check 0 sky130_fd_pr__res_high_po w=0.35 l=1000

.control
set num_threads=1
let half = vsupply/2
set vhalf = $&half
let ok = 1
let rms_uv = 0
let ratio = 0

* trip point: first inverter at mid supply
let lo = vsupply-0.72
let hi = vsupply-0.68
dc vsig $&lo $&hi 20u
let vtrip = lo - 1
meas dc vtrip when v(xcomp.inv1)=$vhalf
if vtrip < lo
  echo "trip point not found in the coarse sweep"
  let ok = 0
end
let lo2 = vtrip-40u
let hi2 = vtrip+40u
set fine_low = $&lo2
set fine_high = $&hi2
dc vsig $fine_low $fine_high 0.2u
let vtrip2 = $fine_low - 1
meas dc vtrip2 when v(xcomp.inv1)=$vhalf
if vtrip2 < $fine_low
  echo "trip point not found in the fine sweep"
  let ok = 0
end
alter vsig dc = $&vtrip2
let low3 = vtrip2-1e-3
let high3 = vtrip2+1e-3
set step_low = $&low3
set step_high = $&high3

* gain from SIG to the first-stage output
ac dec 20 10 1meg
let hsig = mag(v(xcomp.stage1)/v(sig))
set acplot = $curplot

* band 10 Hz to 1 MHz: the detector output has a 1 us pole, and the noise below
* 10 Hz moves the trip point more slowly than the trim is repeated
noise v(xcomp.stage1) vsig dec 20 10 1meg
setplot previous
let h = {$acplot}.hsig
let density = onoise_spectrum/h
let f = frequency
let n = length(f)
let power = 0
let k = 1
while k < n
  let power = power + 0.5*(density[k]^2 + density[k-1]^2)*(f[k]-f[k-1])
  let k = k + 1
end
let rms_uv = sqrt(power)*1e6
echo "estimate from .noise: rms noise at SIG, 10 Hz to 1 MHz, uV" $&rms_uv

* a 1 Mohm res_high_po must show its thermal noise, 4kTR
noise v(check) vcheck dec 10 10 1k
setplot previous
let expected = sqrt(4*1.380649e-23*(27+273.15)*1e6)
let seen = onoise_spectrum[0]
let ratio = seen/expected
echo "poly resistor noise over 4kTR (1 Mohm, 10 Hz), ratio" $&ratio
if ratio < 0.5
  echo "poly resistors make no noise: figure withheld"
  let ok = 0
end

* delay for 1 mV either side of the trip point, driven at SIG through 10 kohm
* the detector's own 1 us pole is left out, so the figure is the gain stage and comparator alone
alter rsig = 10k
alter @vsig[pulse] = [ $step_low $step_high 5u 10n 10n 10u 40u ]
set wr_singlescale
set wr_vecnames
save v(sig) v(cout)
tran 5n 30u 0 5n
wrdata noise_delay.txt v(sig) v(cout)

if rms_uv <= 0
  echo "no noise integral"
  let ok = 0
end
if ok > 0
  echo "comparator_noise_uv = $&rms_uv"
end
.endc
.end
