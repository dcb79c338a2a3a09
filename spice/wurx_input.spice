.subckt wurx_input VDD VSS RFIN IDET BYP RFG REPG SIG REPD REF

* gate resistors, 62.5 kohm each
* the kT/C corner with the 1 pF sits near 2.5 MHz, so most of that noise falls above the chain's band
* five times the coil's 12.5 kohm parallel loss, which costs about 12 % of the detected step
xgrf RFG IDET VSS sky130_fd_pr__res_high_po w=0.35 l=62.5
xgrep REPG IDET VSS sky130_fd_pr__res_high_po w=0.35 l=62.5

* rf coupling, 1 pF, so the off-chip shunt coil can ground the pin
xcrf RFIN RFG sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* replica gate twin of the coupling cap, also filters gate resistor noise
xcrepg REPG VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* gate resistor bypass during the wait state
* long channel keeps the off leakage below the gate resistor's current noise
xbyprf IDET BYP RFG VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbyprep IDET BYP REPG VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* signal pole, 0.7 pF for 1 us with the load
xcsig SIG VSS sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
xcrep REPD VSS sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5

* replica filter, 0.5 Mohm and 0.3 pF
* a larger cap loads the replica drain through R_L and slows every replica-side dac step
xfilt REPD REF VSS sky130_fd_pr__res_high_po w=0.35 l=500
xcfilt REF VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* bias node shunt at the carrier
* without it the carrier that leaks through the rf gate resistor rides on IDET, the bias diode
* rectifies it and drags the replica gate down, so REF rose about 150 mV in a -20 dBm burst
xcidet IDET VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* sig clamp, referred to ref
* a native device with its body at VSS sits about 0.35 to 0.4 V below ref at every corner,
* so a strong burst recovers from there and not from 0 V, with tens of pA at the quiet level
xclamp VDD REF SIG VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=4.8 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends wurx_input
