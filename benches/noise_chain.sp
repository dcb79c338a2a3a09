wurx noise chain: detector pair, gate network, gain stage and comparator referred to SIG

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/wurx_core.spice
.include ../spice/wurx_input.spice
.include ../spice/wurx_gain.spice
.include ../spice/wurx_comp.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include port_network.inc
.csparam vsupply={vdd}

vdd vdd 0 {vdd}

* bench bias: detector 0.1 uA, dac reference 70 nA, 100 nA into each stage
ibdet vdd idet 100n
rbdet vdd idet 100meg
ibdac vdd idac 70n
rbdac vdd idac 100meg
ibias pgate 0 100n
xpdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpgain ibgain pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcomp ibcomp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* quiet port behind the off-chip network
xport 0 rfin wurx_port
cpad rfin 0 200f

* threshold n = 4 on the replica side, as after a calibration with zero offset
vlow low 0 0
vhigh high 0 {vdd}
xinput vdd 0 rfin idet low rfg repg sig repd ref wurx_input
xcore vdd 0 rfg repg sig repd idet idac low low low low low low low high low low high high low high high low low high low low high wurx_core
* bench current at SIG sets the trip point and carries the ac test signal
isig sig 0 dc 0 ac 1
xgain vdd 0 sig ref ibgain gainp gainn wurx_gain
xcomp vdd 0 gainn gainp ibcomp cout wurx_comp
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
let power = 0
let chain_uv = 0
let vote_power = 0
let vote_uv = 0
let drift_power = 0
let drift_uv = 0

* trip point by the bench current at SIG
dc isig 0 60n 0.5n
let itrip = -1
meas dc itrip when v(xcomp.inv1)=$vhalf
if itrip < 0
  echo "trip point not found in the coarse sweep"
  let ok = 0
  let itrip = 0
end
let ilo = itrip-0.5n
let ihi = itrip+0.5n
set fine_low = $&ilo
set fine_high = $&ihi
dc isig $fine_low $fine_high 2p
let itrip2 = -1
meas dc itrip2 when v(xcomp.inv1)=$vhalf
if itrip2 < $fine_low
  echo "trip point not found in the fine sweep"
  let ok = 0
  let itrip2 = 0
end
alter isig dc = $&itrip2

* gain from SIG to the first-stage output
ac dec 20 1 1meg
let hsig = mag(v(xcomp.stage1)/v(sig))
set acplot = $curplot

* chain band from 10 Hz, the votes' band from 7 kHz and the drift after calibration up to 1 kHz
noise v(xcomp.stage1) isig dec 20 1 1meg
setplot previous
let h = {$acplot}.hsig
let density = onoise_spectrum/h
let f = frequency
let n = length(f)
let k = 1
while k < n
  let low = f[k-1]
  let high = f[k]
  let segment = 0.5*(density[k]^2 + density[k-1]^2)*(high - low)
  if low > 9.99
    let power = power + segment
  end
  if high < 1000.01
    let drift_power = drift_power + segment
  end
  if high > 7000
    let start = low
    if start < 7000
      let start = 7000
    end
    let start_density2 = density[k-1]^2 + (density[k]^2 - density[k-1]^2)*(start - low)/(high - low)
    let vote_power = vote_power + 0.5*(density[k]^2 + start_density2)*(high - start)
  end
  let k = k + 1
end
let chain_uv = sqrt(power)*1e6
let vote_uv = sqrt(vote_power)*1e6
let drift_uv = sqrt(drift_power)*1e6
let d10 = density[20]*1e6
let d1k = density[60]*1e6
let d100k = density[100]*1e6
echo "estimate from .noise: rms noise of the whole chain at SIG, 10 Hz to 1 MHz, uV" $&chain_uv
echo "rms noise at SIG that reaches the calibration votes, 7 kHz to 1 MHz, uV" $&vote_uv
echo "rms noise at SIG from 1 Hz to 1 kHz, nearly all the pair's flicker noise, uV" $&drift_uv
echo "density at SIG, uV per root Hz, at 10 Hz, 1 kHz, 100 kHz:" $&d10 $&d1k $&d100k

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

if chain_uv <= 0
  echo "no noise integral"
  let ok = 0
end
if vote_uv <= 0
  echo "no noise integral in the votes' band"
  let ok = 0
end
if ok > 0
  echo "chain_noise_uv = $&chain_uv"
  echo "vote_noise_uv = $&vote_uv"
  echo "drift_noise_uv = $&drift_uv"
end
.endc
.end
