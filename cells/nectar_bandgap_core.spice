* nectar bandgap core

.subckt nectar_bandgap_core VDD VSS VA VB VAT VREF VCMP IBN X OUT

* pnp core, 1:8 in a 3x3 centroid
XQ1 VSS VSS VA sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2a VSS VSS QE sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2b VSS VSS QE sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2c VSS VSS QE sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2d VSS VSS QE sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2e VSS VSS QE sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2f VSS VSS QE sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2g VSS VSS QE sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2h VSS VSS QE sky130_fd_pr__pnp_05v5_W0p68L0p68

* branch resistors, one width
* R3 sets V_BE/R3 = 0.29 uA at 27 C; R3/R1 = 9.9 puts the peak of the temperature curve near 22 C
* The OTA senses taps at three quarters of V_BE, which moves its tail node down by
* 0.2 V. The reference holds within 1% down to 1.32 V at ss_cold (bg_supply bench).
XR3AT VA VAT VSS sky130_fd_pr__res_high_po w=0.69 l=1272
XR3AB VAT VSS VSS sky130_fd_pr__res_high_po w=0.69 l=3817
XR3BT VB VBT VSS sky130_fd_pr__res_high_po w=0.69 l=1272
XR3BB VBT VSS VSS sky130_fd_pr__res_high_po w=0.69 l=3817
XR1 VB QE VSS sky130_fd_pr__res_high_po w=0.69 l=514

* output leg, tapped for the comparator reference
XR4T VREF VCMP VSS sky130_fd_pr__res_high_po w=0.69 l=859
XR4B VCMP VSS VSS sky130_fd_pr__res_high_po w=0.69 l=2443

* OTA, 5T, LVT pair
* pair 300 um2 each for 0.6 mV sigma; long L raises V_GS and lowers the tail node
* tail 40 nA keeps the unity-gain frequency near 12 kHz
XMN6 TAIL IBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN7 X VBT TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=20 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMN8 OUT VAT TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=20 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* loads 400 um2, wide for low V_SG
XMP9 X X VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=10 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP10 OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=10 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

.ends nectar_bandgap_core
