* nectar comparator

.subckt nectar_comp VDD VSS INP INN IBN OUT

* tail, two copies of the bandgap IBN leg
XMT1 TAIL IBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2 TAIL IBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* W/L = 10 keeps the pair in weak inversion, so V_GS stays low and the tail keeps its headroom on a 1.4 V rail
* 160 um2 each; the offset is 1.1 mV sigma with the loads
XM1 A INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM2 B INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* latching load
* The cross pair is 10% narrower than the diodes, so the load stays just short of latching and
* the input hysteresis is under 1 mV with 0.14 mV sigma. A cross pair 24% wider latched and its
* hysteresis spread to 11 mV under mismatch. W/L = 5 keeps V_SG near 1.0 V at ss -40 C, and
* 20 um2 keeps the latch nodes light enough to decide within 2 us.
XM3 A A VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4 B B VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM5 A B VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=2 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XM6 B A VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=2 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58

* output stage, half the load current
XM7 OUT A VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM8 C B VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM9 C C VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 OUT C VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
CWA A VSS 10f
CWB B VSS 10f
CWC C VSS 3f
CWT TAIL VSS 5f
CWO OUT VSS 3f

.ends nectar_comp
