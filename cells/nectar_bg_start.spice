* nectar bandgap start-up and BGOK

.subckt nectar_bg_start VDD VSS PG OUT NDG VAT BGOK STB WB RAILOK LOWRAIL

* always-on bias, 0.25 uA at 1.8 V
* Needed because every bandgap current is near zero in the dead state, where the ratio
* comparator and its keeper must still decide.
XRW VDD WB VSS sky130_fd_pr__res_high_po w=0.35 l=5000
XMNW WB WB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica leg, a quarter of the branch current into 4 R3 / 1.25
* Both are sensed at three-quarter taps, like the OTA. VREP exceeds VA only when the
* branch carries more than 1.25 V_BE/R3. With the pnps off the ratio is exactly 1.0,
* and in regulation it is 1.5 to 2.2. The quarter copy saves 0.37 uA; the narrow
* resistor keeps it short.
XMP1 VREP PG VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRREPT VREP VREPT VSS sky130_fd_pr__res_high_po w=0.35 l=1697
XRREPB VREPT VSS VSS sky130_fd_pr__res_high_po w=0.35 l=5092

* ratio comparator, 5T with LVT pair, 100 nA tail
XMN2 TAIL WB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.0 ps=1.0
XMN3 Y VREPT TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN4 RUN VAT TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP5 Y Y VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP6 RUN Y VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCRUN RUN VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* keeper, a fifth of the tail
* RUN is low whenever the pair is starved, so the start-up source is on in the dead state.
* W = 0.5: the kit's nfet_01v8 at W = 0.42, L = 20 has no operating point at ss -40 C
XMN21 RUN WB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* start-up sink on the OTA output
* It pulls the driver gate down with 0.3 uA, a mirror of the always-on bias, until the
* ratio test passes. The OTA loads mirror 0.1 uA of precharge back, and a clamp switched
* in with the sink takes the rest, 0.2 uA at 1.8 V and about half that at 1.2 V, since
* the bias follows the rail. The clamp is the driver scaled by five, with its source
* resistor scaled down by five, so it holds the driver gate where the driver asks for
* 1.2 to 2.5 times its regulated current. Without it the gate runs far past its
* operating point while the mirror gate is still discharging, and the reference
* overshoots to the rail.
XMP23 STB RUN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN24 STB RUN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN7 OUT STB SK VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN22 SK WB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=4 nf=1 ad=0.37 as=0.37 pd=2.84 ps=2.84
XMP27 CS RUN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRC CS CR VSS sky130_fd_pr__res_high_po w=0.35 l=600
XMP28 OUT OUT CR VDD sky130_fd_pr__pfet_01v8 w=100 l=2 nf=5 ad=14.5 as=14.5 pd=104 ps=104

* driver-limit sense
* A tenth of the master current against a sink of a twentieth of what the driver asks
* for: LOK is high in regulation and falls when the master delivers less than half of the
* driver's demand, which happens when the rail is too low for the mirror.
XMP8 LOK PG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN9 LOK NDG VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=1 nf=1 ad=0.18 as=0.18 pd=1.84 ps=1.84

* regulation good: RUN, LOK and the rail sense
XMP10 NOTOK RUN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP11 NOTOK LOK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP31 NOTOK RAILOK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN12 NOTOK RUN N1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN13 N1 LOK N2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN32 N2 RAILOK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* delay, 3.3 pF charged by 24 nA of the always-on bias, about 100 us
* DLY is pulled to VSS at once whenever regulation is lost or the rail sense sees a low rail,
* through NMOS only, so every power loss restarts the delay. Only the always-on bias charges
* it, so a start-up overshoot of the bandgap current cannot shorten the delay.
XMN14 DB WB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMP14 DB DB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP15 DC DB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP16 DLY NOTOK DC VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN15 DLY NOTOK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* LVT, so it still discharges the capacitor from LOWRAIL at a 0.9 V rail
XMN16 DLY LOWRAIL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCDLY DLY VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* output buffer, two inverters
XMP17 D1 DLY VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN18 D1 DLY VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMP19 BGOK D1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN20 BGOK D1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
CWREP VREP VSS 10f
CWREPT VREPT VSS 5f
CWY Y VSS 5f
CWT TAIL VSS 5f
CWSK SK VSS 2f
CWCS CS VSS 2f
CWCR CR VSS 3f
CWSTB STB VSS 3f
CWLOK LOK VSS 3f
CWWB WB VSS 5f
CWNOK NOTOK VSS 5f
CWN2 N2 VSS 1f
CWDB DB VSS 3f
CWDC DC VSS 2f
CWDLY DLY VSS 5f
CWD1 D1 VSS 3f
CWBG BGOK VSS 20f

.ends nectar_bg_start
