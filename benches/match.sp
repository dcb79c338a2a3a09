wurx match: gate gain, tank peak and s11 of the off-chip network on the extracted rfin load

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

vvdd vdd 0 {vdd}

* bench bias source, finite output resistance
iibias ibias 0 100n
ribias ibias 0 100meg

* unit open-circuit source behind the port
vsource source 0 dc 0 ac 1
xport source rfin wurx_port
* wire load that wurx_top adds on rfin
cwrfin rfin 0 200f

* receive state: EN high, bypass open, dac dumped
vhigh high 0 {vdd}
vlow low 0 0
xana vdd 0 rfin ibias high low low low low low low low low low low low high high high high high low low high low low high comp wurx_analog
xload comp 0 0 vdd vdd compb sky130_fd_sc_hd__buf_1

.control
set num_threads=1
op
let idet_dc_v = v(xana.idet)
let gate_dc_v = v(xana.rfg)
print idet_dc_v gate_dc_v

ac lin 2001 820meg 920meg
let gain = mag(v(xana.rfg))
* unit open-circuit source, so s11 = 2 v(port) - 1
let s11 = 2*v(xport.port) - 1
let f = frequency
let n = length(f)

* largest gate gain on the grid
let top = 0
let k = 1
while k < n
  if gain[k] > gain[top]
    let top = k
  end
  let k = k + 1
end

* parabola through the top three points
let ok = 1
if top = 0
  echo "gate gain peaks at the low sweep edge: no figure"
  let ok = 0
end
if top = n - 1
  echo "gate gain peaks at the high sweep edge: no figure"
  let ok = 0
end
if ok > 0
  let below = gain[top-1]
  let centre = gain[top]
  let above = gain[top+1]
  let step = f[1] - f[0]
  let curve = below - 2*centre + above
  let shift = 0.5*(below - above)/curve
  let peak_hz = f[top] + shift*step
  let peak_gain = centre - 0.25*(below - above)*shift
  let peak_mhz = peak_hz/1e6
  let peak_error_pct = 100*(peak_hz - 868e6)/868e6

  * 868 MHz lies on the grid, index 960
  let at = 960
  let gate_gain = gain[at]
  let s11_db = 20*log10(mag(s11[at]))
  let grid_mhz = f[at]/1e6
  if abs(grid_mhz - 868) > 1e-6
    echo "868 MHz is not on the grid: no figure"
    let ok = 0
  end
end
if ok > 0
  echo "gate_gain = $&gate_gain"
  echo "peak_mhz = $&peak_mhz"
  echo "peak_error_pct = $&peak_error_pct"
  echo "peak_gain = $&peak_gain"
  echo "s11_db = $&s11_db"
end
.endc
.end
