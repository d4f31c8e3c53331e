* nectar bandgap start-up and BGOK

.subckt nectar_bg_start VDD VSS PG OUT VA IBN BGOK

* always-on bias, 0.25 uA at 1.8 V
* Needed because every bandgap current is near zero in the dead state, where the ratio
* comparator and its keeper must still decide.
XRW VDD WB VSS sky130_fd_pr__res_high_po w=0.35 l=5000
XMNW WB WB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica leg, a copy of the branch current into R3 / 1.25
* VREP exceeds VA only when the branch carries more than 1.25 V_BE/R3. With the pnps off
* the ratio is exactly 1.0; in regulation it is 1.5 to 2.2.
XMP1 VREP PG VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRREP VREP VSS VSS sky130_fd_pr__res_high_po w=0.69 l=4071

* ratio comparator, 5T with LVT pair, 100 nA tail
XMN2 TAIL WB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.0 ps=1.0
XMN3 Y VREP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN4 RUN VA TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP5 Y Y VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP6 RUN Y VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCRUN RUN VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* keeper, a fifth of the tail
* RUN is low whenever the pair is starved, so the start-up source is on in the dead state.
XMN21 RUN WB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.0 ps=1.0

* start-up source into the OTA output
* It charges the driver gate until the ratio test passes, so the OTA takes over near its
* operating point. Two long devices in series limit the kick to about 0.25 uA, so the
* overshoot stays small before the comparator turns it off.
XMP7 SK RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.0 ps=1.0
XMP22 OUT RUN SK VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.0 ps=1.0

* driver-limit sense
* 1/40 of the driver's W/L against a 1/10 mirror leg: LIM stays high in regulation and
* falls when the OTA drives its output to the rail.
XMP8 LIM PG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN9 LIM OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=13.4 nf=1 ad=0.12 as=0.12 pd=1.0 ps=1.0

* regulation good: RUN and LIM
XMP10 NOTOK RUN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP11 NOTOK LIM VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN12 NOTOK RUN N1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN13 N1 LIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* delay, 50 nA into 1 pF
* Charging is slow and discharging is immediate, so BGOK rises after Vref has settled and
* falls at once.
XMP14 DS PG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP15 DLY NOTOK DS VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN16 DLY NOTOK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCDLY DLY VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* output buffer
XMP17 DLYB DLY VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN18 DLYB DLY VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMP19 BGOK DLYB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN20 BGOK DLYB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
CWREP VREP VSS 10f
CWY Y VSS 5f
CWT TAIL VSS 5f
CWLIM LIM VSS 5f
CWSK SK VSS 2f
CWWB WB VSS 5f
CWNOK NOTOK VSS 5f
CWDS DS VSS 3f
CWDB DLYB VSS 5f
CWBG BGOK VSS 20f

.ends nectar_bg_start
