* wurx_gain: resistor-loaded differential pair, no feedback
.subckt wurx_gain VDD VSS INP INN IB OUTP OUTN

* bias
xbias IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail 300 nA, three units of the bias diode
xtail1 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail3 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* low vt, deep weak inversion: input range down to 0.55 V at ss and 0 C
xinp OUTN INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=3.48 as=2.9 pd=24.6 ps=20.6
xinn OUTP INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=3.48 as=2.9 pd=24.6 ps=20.6

* loads
* 3.8 Mohm each, gain 11 to 15 over corners
* two segments each, so half the poly capacitance sits mid-resistor and the output pole is higher
xloadp1 top midp VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xloadp2 midp OUTP VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xloadn1 top midn VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xloadn2 midn OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=1900
* shared 0.33 Mohm drops the output common mode a further 0.1 V, headroom for the comparator's pmos pair at ss
xshift VDD top VSS sky130_fd_pr__res_high_po w=0.35 l=330
.ends wurx_gain
