* nectar comparator

.subckt nectar_comp VDD VSS INP INN IBN OUT

* tail, four copies of the bandgap IBN leg
* 0.4 uA charges the latch nodes fast enough for a 1.5 us decision at ss -40 C
XMT1 TAIL IBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2 TAIL IBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT3 TAIL IBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT4 TAIL IBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* W/L = 10 keeps the pair in weak inversion, so V_GS stays low and the tail keeps its headroom on a 1.4 V rail
XM1 A INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2 B INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* latching load
* The cross pair is 24% wider than the diodes, which sets about 2.5 mV of input hysteresis.
* W/L = 5 keeps V_SG near 1.0 V at ss -40 C. The small area trades offset for latch node capacitance.
XM3 A A VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4 B B VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5 A B VDD VDD sky130_fd_pr__pfet_01v8 w=6.2 l=1 nf=1 ad=1.8 as=1.8 pd=12.98 ps=12.98
XM6 B A VDD VDD sky130_fd_pr__pfet_01v8 w=6.2 l=1 nf=1 ad=1.8 as=1.8 pd=12.98 ps=12.98

* output stage, half the load current
XM7 OUT A VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM8 C B VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM9 C C VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 OUT C VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
CWA A VSS 5f
CWB B VSS 5f
CWC C VSS 3f
CWT TAIL VSS 3f
CWO OUT VSS 3f

.ends nectar_comp
