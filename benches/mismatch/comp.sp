nectar comparator input offset, one mismatch sample

* hold the rail at the 1.55 V threshold through 10 ohm
VSUP SUP 0 1.55
RSUP SUP VDD 10

* bias the tail like the bandgap IBN leg
* An ideal 100 nA stands for the bandgap's IBN leg, so only the comparator's own
* devices and the bias diode carry mismatch.
IBIAS VDD IBN 100n
XBIAS IBN IBN 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* drive VCMP and the tap through their source impedances
* The tap ramps 40 mV up and back down at 10 mV/ms, slow against the decision time,
* so the trip points are static ones.
VCMPS CMPS 0 0.6
RCMP CMPS VCMP 1.1meg
VINP INPS 0 PWL(0 0.58 100u 0.58 4.1m 0.62 8.1m 0.58)
RINP INPS INP 700k

XCMP VDD 0 INP VCMP IBN CMPO nectar_comp

* load with the Schmitt buffer
XBUF VDD 0 CMPO OK nectar_schmitt

.include cells/nectar_comp.spice
.include cells/nectar_schmitt.spice

.control
set num_threads=1
save v(vdd) v(inp) v(vcmp) v(cmpo)
tran 1u 8.1m

* read the trip points, tap less VCMP, where the output crosses half the rail
meas tran rail find v(vdd) at=100u
let half = rail/2
meas tran t_up when v(cmpo)=$&half rise=1 td=100u
meas tran t_down when v(cmpo)=$&half fall=1 td=4.1m
meas tran inp_up find v(inp) at=t_up
meas tran inn_up find v(vcmp) at=t_up
meas tran inp_down find v(inp) at=t_down
meas tran inn_down find v(vcmp) at=t_down
let trip_up_mv = 1000*(inp_up - inn_up)
let trip_down_mv = 1000*(inp_down - inn_down)
let offset_mv = (trip_up_mv + trip_down_mv)/2
let hyst_mv = trip_up_mv - trip_down_mv
print trip_up_mv trip_down_mv offset_mv hyst_mv
.endc
.end
