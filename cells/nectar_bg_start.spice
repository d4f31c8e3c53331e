* nectar bandgap start-up and BGOK

.subckt nectar_bg_start VDD VSS PG OUT NDG VAT VBT BGOK STB WB RAILOK LOWRAIL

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
* dummy gate on VBT, so the bandgap's OTA sees the same load on both inputs
* Source and drain on TAIL put its channel at XMN4's V_GS. With no drain voltage the whole
* channel is inverted, so L = 3.5 matches XMN4's gate capacitance within 4% at every corner.
XMN4D TAIL VBT TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=3.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP5 Y Y VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP6 RUN Y VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCRUN RUN VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* keeper, a fifth of the tail
* RUN is low whenever the pair is starved, so the start-up source is on in the dead state.
* W = 0.5: the kit's nfet_01v8 at W = 0.42, L = 20 has no operating point at ss -40 C
XMN21 RUN WB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* release latch
* The ratio test sets it and only the rail sense clears it, so once the loop has passed the
* test the start-up stays off however the current moves, and it never holds the loop at its
* own threshold. Below the rail sense's trip the test alone decides, as before. The clear is
* LVT, so the latch comes up in start-up from a 0.9 V rail at ss -40 C.
* L = 10 on its PMOS: below the trip, with RUN and LOWRAIL both high, each PMOS is held against
* an NMOS, and at L = 2 that drew 2 to 3 uA
XMPL1 STB REL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNL1 STB REL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPL2 REL STB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNL2 REL STB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* release qualified
* The test passing sets the latch only once QB has charged, 5 to 13 us later. Meanwhile the
* clamp holds the driver at about twice its regulated current, and CZ follows OUT there, so
* the loop lets go near its own level. Let go at three times its current, it undershot to
* 0.57 V after a collapse at ss -40 C.
* QB is emptied through NMOS whenever the test fails or the rail is low, so the start-up is
* never held off by a charge left from before.
XMPRI NRUN RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNRI NRUN RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPQ1 QA DB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPQ2 QB NRUN QA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNQ QB NRUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* LVT, so it empties QB at a 0.9 V rail, where NRUN can't rise. At W = 1, L = 0.5 its gate
* and overlap pulled LOWRAIL down in a 0.7 V dip, and NRST came back at 12.5% at ss_cold.
XMNQL QB LOWRAIL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCQ QB VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XMNS STB QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR REL LOWRAIL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* recovery timer
* A loop that lost its current after the release would keep the latch released, with BGOK and
* NRST low, until a power loss. A few nA of the delay bias charges TMR while the ratio test
* fails, and after about 50 us TMR clears the latch and the start-up runs again. The test
* passing empties TMR at once, so the undershoot that follows a release never reaches it.
XMPT1 TA DB VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=20 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68
XMPT2 TMR RUN TA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNT1 TMR RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCT TMR VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XMNT2 REL TMR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start-up sink on the OTA output
* It pulls the driver gate down with 0.5 uA, a mirror of the always-on bias, while STB is high.
* The OTA loads mirror 0.1 uA of precharge back, and a clamp switched in with the sink takes
* the rest. The clamp is the driver scaled by six, with its source resistor scaled down by
* six, so it holds the driver gate where the driver asks for about three times its regulated
* current at 1.62 V. That clears the ratio test by a wide margin at every corner and sample.
* Once the test passes a third of the sink is let go, and the clamp holds the driver near
* twice its current until the release. The loop then pulls the reference back within
* about 50 us.
* The clamp is fed only while STB is high, since on its own it would push the OTA output up
* and starve the loop.
XMN7 OUT STB SK VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN22 SK WB VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 nf=1 ad=0.37 as=0.37 pd=2.84 ps=2.84
XMN23 SK NRUN SL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN24 SL WB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=4 nf=1 ad=0.37 as=0.37 pd=2.84 ps=2.84
XMP29 CQ REL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPSI NSTB STB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNSI NSTB STB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP27 CS NSTB CQ VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRC CS CR VSS sky130_fd_pr__res_high_po w=0.35 l=500
XMP28 OUT OUT CR VDD sky130_fd_pr__pfet_01v8 w=72 l=2 nf=6 ad=10.44 as=10.44 pd=74 ps=74

* driver-limit sense
* A tenth of the master current against a sink of a twentieth of what the driver asks
* for: LOK is high in regulation and falls when the master delivers less than half of the
* driver's demand, which happens when the rail is too low for the mirror.
XMP8 LOK PG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN9 LOK NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=2 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1

* regulation good: RUN, LOK, the rail sense and the release
* STB in the gate starts BGOK's delay at the release, not while the start-up still drives.
XMP10 NOTOK RUN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP11 NOTOK LOK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP34 NOTOK NSTB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP31 NOTOK RAILOK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN12 NOTOK RUN N1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN13 N1 LOK N2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN32 N2 RAILOK N3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN35 N3 NSTB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
XMN20 BGOK D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BGOK held low below 0.9 V
* Below the PMOS threshold D1 charged too slowly through XMP17, so XMP19 leaked BGOK up to
* the rail at 0.35 to 0.7 V. The MIM takes D1 along with the rail, and the LVT pull-down
* holds BGOK from a 0.3 V rail, as XMNO holds NRST. The MIM on BGOK keeps its coupling to
* the rail through the PMOS gates under a tenth on a 1 us ramp.
XCD1 VDD D1 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCBG BGOK VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* A power loss pushes D1 below ground, so XMN20 left BGOK charged through the loss and
* it came back at 14% of a 0.35 V rail. LOWRAIL, held up by the catch, empties it.
XMN33 BGOK LOWRAIL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
CWREP VREP VSS 10f
CWREPT VREPT VSS 5f
CWY Y VSS 5f
CWT TAIL VSS 5f
CWSK SK VSS 2f
CWCS CS VSS 2f
CWCQ CQ VSS 1f
CWREL REL VSS 2f
CWTA TA VSS 1f
CWTMR TMR VSS 2f
CWQB QB VSS 2f
CWQA QA VSS 1f
CWNRUN NRUN VSS 2f
CWSL SL VSS 1f
CWN3 N3 VSS 1f
CWNSTB NSTB VSS 2f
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
