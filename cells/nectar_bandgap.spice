* nectar bandgap reference

.subckt nectar_bandgap VDD VSS PG OUT VA VREF VCMP IBN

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
* R3 sets V_BE/R3 = 0.29 uA at 27 C; R3/R1 = 10.4 cancels the V_BE slope
XR3A VA VSS VSS sky130_fd_pr__res_high_po w=0.69 l=5089
XR3B VB VSS VSS sky130_fd_pr__res_high_po w=0.69 l=5089
XR1 VB QE VSS sky130_fd_pr__res_high_po w=0.69 l=489

* output leg, tapped for the comparator reference
XR4T VREF VCMP VSS sky130_fd_pr__res_high_po w=0.69 l=807
XR4B VCMP VSS VSS sky130_fd_pr__res_high_po w=0.69 l=2425

* PMOS master and mirror, 0.5 uA each
* W/L = 4 keeps V_SG near 1.0 V at ss -40 C; 100 um2 for current matching
XMP0 PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP1 VA PG VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP2 VB PG VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP3 VREF PG VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* bias leg for IBN, 0.1 uA
XMP4 IBN PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN5 IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* driver into the master
* The OTA drives this common-source stage rather than the mirror gate, so its output
* sits near one V_GS and never has to reach VDD - V_SG at ss -40 C.
XMN0 PG OUT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OTA, 5T, LVT pair
* pair 300 um2 each for 0.6 mV sigma; long L raises V_GS and lowers the tail node
* tail 40 nA keeps the unity-gain frequency under 60 kHz
XMN6 TAIL IBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN7 X VA TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=20 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMN8 OUT VB TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=20 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* loads 400 um2, wide for low V_SG
XMP9 X X VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=10 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP10 OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=10 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* compensation, dominant pole at the OTA output
XCC OUT VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* wire loads
CWVA VA VSS 20f
CWVB VB VSS 20f
CWQE QE VSS 10f
CWPG PG VSS 30f
CWOUT OUT VSS 10f
CWX X VSS 10f
CWT TAIL VSS 5f
CWREF VREF VSS 20f
CWCMP VCMP VSS 10f
CWIBN IBN VSS 10f

.ends nectar_bandgap
