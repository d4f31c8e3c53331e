* nectar bandgap reference

.subckt nectar_bandgap VDD VSS PG OUT DRV NDG VAT VREF VCMP IBN STB WB

* core: pnp array, R1, R3, R4 and the OTA
Xcore VDD VSS VA VB VAT VREF VCMP IBN X OUT nectar_bandgap_core

* PMOS master and mirror, 0.5 uA each
* L = 20 on every PG leg: 400 um2 in moderate inversion matches to 0.3%, where
* W/L = 4 in weak inversion gave 1% and a 2% spread of Vref
XMP0 PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP1 VA PG VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP2 VB PG VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP3 VREF PG VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* bias leg for IBN, 0.1 uA
XMP4 IBN PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN5 IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* driver stage into the master
* DRV is a port of its own so that the loop bench can break the loop here. The parent
* ties DRV to OUT.
* The OTA drives a PMOS stage, so its output sits a V_SG below VDD like its own diode
* side at any rail and temperature, which removes the rail-dependent systematic offset
* of the 5T stage. The wide driver keeps that V_SG near 0.8 V, so the output stays off
* its floor down to about 1.24 V at tt, and the 3 MOhm source resistor keeps the loop's
* transconductance, and so the unity-gain frequency, low. An NMOS mirror (x25) feeds
* the PMOS master, so the OTA output never has to reach VDD - V_SG of the mirror.
XRD VDD DS VSS sky130_fd_pr__res_high_po w=0.35 l=3000
XMPD NDG DRV DS VDD sky130_fd_pr__pfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMND NDG NDG VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMNM PG NDG VSS VSS sky130_fd_pr__nfet_01v8 w=12.5 l=1 nf=1 ad=3.63 as=3.63 pd=25.58 ps=25.58

* load precharge during start-up, 0.1 uA
* The load diode has no current until the bandgap runs and would sit at VDD, and the tail
* needs tens of microseconds to pull its 3 pF down. Biasing it while STB is high lets
* the OTA act as soon as the start-up lets go.
XMN11 X STB XQ VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN12 XQ WB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.0 ps=1.0

* balance of the OTA output nodes
* A falling rail pulls current out of every node that follows it. The OTA runs on 40 nA, so the
* 0.18 pF more to VSS on OUT than on X (driver gate, start-up sink and clamp) took 2.3 mV of input
* error and sagged Vref by 3% on an 8 V/ms fall. This capacitor gives X the same load.
XCBAL X VSS sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5

* compensation, dominant pole at the OTA output
XCC VDD OUT sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* wire loads
CWVA VA VSS 20f
CWVB VB VSS 20f
CWVAT VAT VSS 10f
CWPG PG VSS 30f
CWOUT OUT VSS 10f
CWX X VSS 10f
CWNDG NDG VSS 5f
CWXQ XQ VSS 2f
CWDS DS VSS 5f
CWREF VREF VSS 20f
CWCMP VCMP VSS 10f
CWIBN IBN VSS 10f

.ends nectar_bandgap
