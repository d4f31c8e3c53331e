* nectar Schmitt buffer

.subckt nectar_schmitt VDD VSS IN OUT

* Schmitt inverter
* L=0.5 throughout keeps the leakage at ff 85 C low, since the edge it cleans is slow
XMP1 P1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 Y IN P1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 Y IN N1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN1 N1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* feedback pair sets the two trip points
XMP3 P1 Y VSS VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 N1 Y VDD VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output inverter restores the polarity
XMP4 OUT Y VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4 OUT Y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
CWY Y VSS 2f
CWP P1 VSS 1f
CWN N1 VSS 1f
CWO OUT VSS 3f

.ends nectar_schmitt
