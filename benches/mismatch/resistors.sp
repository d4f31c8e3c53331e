nectar bandgap core resistors, one mismatch sample

* feed the resistors of the unpowered core through its ports
* With 100 nA in each leg the pnps see less than 0.25 V and carry about a millionth
* of the current, so each port voltage is a resistor drop.
.param itest=100n
Xcore 0 0 VA VB VAT VREF VCMP 0 0 0 nectar_bandgap_core
IA 0 VA {itest}
IB 0 VB {itest}
IREF 0 VREF {itest}

.include cells/nectar_bandgap_core.spice

.control
set num_threads=1
option reltol=1e-6

* Figures are set before the first analysis so that they live in the constant plot
* and survive the second one.
let itest = 100e-9
let r3at_kohm = 0
let r3ab_kohm = 0
let r3bt_kohm = 0
let r3bb_kohm = 0
let r4t_kohm = 0
let r4b_kohm = 0
let r3b = 0
let r1_kohm = 0
op

* split R3 of both branches and R4 at their taps
let r3at_kohm = (v(va) - v(vat))/itest/1000
let r3ab_kohm = v(vat)/itest/1000
let r3bt_kohm = (v(vb) - v(xcore.vbt))/itest/1000
let r3bb_kohm = v(xcore.vbt)/itest/1000
let r4t_kohm = (v(vref) - v(vcmp))/itest/1000
let r4b_kohm = v(vcmp)/itest/1000

* measure R1 with the pnp array on, 1 uA into VB less what R3 takes
let r3b = 1000*(r3bt_kohm + r3bb_kohm)
alter ib dc = 1u
op
let r1_kohm = (v(vb) - v(xcore.qe))/(1e-6 - v(vb)/r3b)/1000
print r1_kohm r3at_kohm r3ab_kohm r3bt_kohm r3bb_kohm r4t_kohm r4b_kohm
.endc
.end
