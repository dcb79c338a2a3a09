* off-chip network: 50 ohm port, series capacitor, shunt coil to ground
* the coil's loss is a series resistance for a q of 30 at 868 MHz, so it scales with the coil
.subckt wurx_port SOURCE RFIN capacitance=0.211p inductance=67.2n
rsource SOURCE port 50
cseries port RFIN {capacitance}
lshunt RFIN coil {inductance}
rcoil coil 0 {6.283185307*868e6*inductance/30}
.ends wurx_port
