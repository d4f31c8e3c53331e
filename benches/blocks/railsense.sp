nectar rail sense testbench

* rail through 10 ohm
VSUP SUP 0 {vdd}
RSUP SUP VDD 10

* always-on bias as in nectar_bg_start
XRW VDD WB 0 sky130_fd_pr__res_high_po w=0.35 l=5000
XMNW WB WB 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

XSENSE VDD 0 WB RAILOK LOWRAIL nectar_railsense

* loads: the reset gate with its other inputs high, and the regulation NAND input
XGATE VDD 0 VDD VDD VDD LOWRAIL NRST nectar_rstgate
CNRST NRST 0 1p
CRAILOK RAILOK 0 8f

.control
set num_threads=1

* falling and rising DC sweeps of the rail; the trip is LOWRAIL through half the rail
dc vsup 1.98 0.8 -2m
let half = v(lowrail) - 0.5*v(vdd)
meas dc trip_v find v(vdd) when half=0 cross=1
meas dc lowrail_162 find v(lowrail) at=1.62
print trip_v lowrail_162
dc vsup 0.8 1.98 2m
let half = v(lowrail) - 0.5*v(vdd)
meas dc release_v find v(vdd) when half=0 cross=1
print release_v
.endc
.end
