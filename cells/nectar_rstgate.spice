* nectar reset gate

.subckt nectar_rstgate VDD VSS OK BGOK TRIMOK LOWRAIL NRST

* gate hold-up, 10 MOhm
* The resistor holds G at VDD below the PMOS threshold, where none of the pull-ups conducts.
XRG1 VDD G1 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRG2 G1 G2 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRG3 G2 G3 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRG4 G3 G4 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRG5 G4 G5 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRG6 G5 G6 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRG7 G6 G7 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRG8 G7 G8 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRG9 G8 G9 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRG10 G9 G VSS sky130_fd_pr__res_high_po w=0.35 l=1000

* bootstrap
* On a fast ramp the resistor lets G lag the rail, so the pull-down is off and NRST floats
* until the PMOS pull-ups conduct. The cap is about ten times the 60 to 100 fF that G sees to ground.
XCB VDD G sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* NAND3 onto G
* L=0.5 on the pull-ups cuts their leakage into the resistor leg at ff 85 C
XMPA G OK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB G BGOK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC G TRIMOK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNA G OK S1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB S1 BGOK S2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC S2 TRIMOK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output driver, NOR of G and LOWRAIL
* LVT pull-downs so NRST is held from a 0.9 V rail at ss -40 C
* L=1 keeps XMNO's leakage at ff 85 C low while NRST is released. XMNL is wider and shorter,
* so it empties the 1 pF load before the rail is back at 0.9 V after a power loss.
* LOWRAIL comes from the rail sense, which needs no bandgap current, so on a fast fall
* below the chain's headroom it cuts the pull-up and asserts NRST even when G is stuck low.
XMNO NRST G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL NRST LOWRAIL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPL PU LOWRAIL VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO NRST G PU VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire loads
CWG G VSS 5f
CWS1 S1 VSS 1f
CWS2 S2 VSS 1f
CWN NRST VSS 5f
CWPU PU VSS 2f

.ends nectar_rstgate
