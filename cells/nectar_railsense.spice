* nectar rail sense

.subckt nectar_railsense VDD VSS WB RAILOK LOWRAIL

* headroom replica
* A pfet_01v8 diode at the current density of the bandgap's PMOS master (W/L = 1 at 0.5 uA),
* then about 0.2 V across RR and the saturation of its sink. L = 10 keeps GR light, so a fast
* fall starves the replica within a microsecond or two. The sink copies the always-on
* bias, which conducts from 0.7 V at every corner, so the replica starves on a low rail with
* no help from the bandgap. The trip sits 0.05 to 0.1 V above the rail at which Vref moves by
* 1%, and tracks it over process and temperature.
XMPR GR GR VDD VDD sky130_fd_pr__pfet_01v8 w=2.8 l=10 nf=1 ad=0.81 as=0.81 pd=6.38 ps=6.38
XRR GR NR VSS sky130_fd_pr__res_high_po w=0.35 l=2400
XMNR1 NR WB VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=20 nf=1 ad=0.2 as=0.2 pd=2 ps=2
XMNR2 NR WB VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=20 nf=1 ad=0.2 as=0.2 pd=2 ps=2
XMNR3 NR WB VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=20 nf=1 ad=0.2 as=0.2 pd=2 ps=2
XMNR4 NR WB VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=20 nf=1 ad=0.2 as=0.2 pd=2 ps=2

* compare leg, three units against the replica's four
* Unit sinks with long L keep the 3:4 ratio under mismatch; narrow single devices of unequal
* width gave a ratio near 0.9 and left a few percent of parts in reset at any rail.
* RAILOK is high only while the replica carries its sink's demand. A low rail, a PMOS out of
* conduction or GR lagging a falling rail all leave the sinks in charge, so RAILOK falls
* through NMOS alone.
XMPC RAILOK GR VDD VDD sky130_fd_pr__pfet_01v8 w=2.8 l=10 nf=1 ad=0.81 as=0.81 pd=6.38 ps=6.38
XMNC1 RAILOK WB VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=20 nf=1 ad=0.2 as=0.2 pd=2 ps=2
XMNC2 RAILOK WB VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=20 nf=1 ad=0.2 as=0.2 pd=2 ps=2
XMNC3 RAILOK WB VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=20 nf=1 ad=0.2 as=0.2 pd=2 ps=2

* power-loss catch
* VF follows the rail through RF and holds its charge for a few microseconds when the rail
* drops fast. Once the rail is a PMOS threshold below VF, XMPF dumps that charge into LOWRAIL,
* which then drives the NMOS pull-downs on NRST and on the BGOK delay while the rail is too low
* for any other stage to act, so the delay restarts even after a short loss to 0.5 V. A steady
* or slowly moving rail keeps VF within 40 mV of VDD and XMPF off.
XRF VDD VF VSS sky130_fd_pr__res_high_po w=0.35 l=2200
XCF VF VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XMPF LOWRAIL VDD VF VF sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The same charge holds RAILOK low through CATCH, since the sinks barely conduct on a 0.5 V
* rail and RAILOK would float high and let XMNL discharge LOWRAIL. XMNK clears CATCH once the
* rail is back.
XMPK CATCH VDD VF VF sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNK CATCH VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNH RAILOK CATCH VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output, high while the rail is too low
* The wide PMOS lifts LOWRAIL from a 0.9 V rail at ss -40 C within about a microsecond.
XMPL LOWRAIL RAILOK VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNL LOWRAIL RAILOK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads
CWGR GR VSS 5f
CWNR NR VSS 3f
CWOK RAILOK VSS 3f
CWVF VF VSS 3f
CWCA CATCH VSS 2f
CWLOW LOWRAIL VSS 5f

.ends nectar_railsense
