nectar bandgap loop gain, broken at the driver gate

* rail through 10 ohm
Vdd RAIL 0 {vdd}
Rrail RAIL VDD 10

* monitor blocks as in nectar_top, with OUT and DRV apart
Xbandgap VDD 0 PG OUT DRV NDG VAT VBT VREF VCMP IBN STB WB nectar_bandgap
Xstart VDD 0 PG OUT NDG VAT VBT BGOK STB WB RAILOK LOWRAIL nectar_bg_start
Xrail VDD 0 WB RAILOK LOWRAIL nectar_railsense
Xdivider VDD 0 OK 0 VDD 0 0 0 0 VDD VTAP nectar_divider
Xcomp VDD 0 VTAP VCMP IBN CMPO nectar_comp
Xschmitt VDD 0 CMPO OK nectar_schmitt
Xrstgate VDD 0 OK BGOK VDD LOWRAIL NRST nectar_rstgate
Cnrst NRST 0 1p

* loop probe: a series voltage and a shunt current injection at the driver gate
* The loop stays closed at DC, so the operating point is the one that the start-up reaches.
Vinject DRV OUT DC 0 AC 1
Iinject 0 OUT DC 0 AC 0

.include cells/nectar_bandgap.spice

.control
set num_threads=1

* find the operating point by powering up through the start-up
* A DC solution may land on the loop's zero-current state, since the released latch no
* longer forces current, so the rail is ramped in a transient first.
optran 0 0 0 0.5u 400u 10u
op
print v(vref) v(out) v(xstart.run) v(stb) v(xstart.rel) v(railok) v(bgok) v(xbandgap.xcore.tail) v(ndg) v(xbandgap.xcore.ds)
let vref_op = v(vref)
let regulating = (v(vref) gt 0.7) & (v(vref) lt 0.9) & (v(stb) lt 0.1)
set vref_text = "$&vref_op"
set regulating_flag = "$&regulating"

* inject a voltage, then a current
ac dec 20 1 10meg
alter @vinject[acmag]=0
alter @iinject[acmag]=1
ac dec 20 1 10meg

* loop gain G = (Vx1 + I2)/(1 + Vx1 + I2): Vx1 is OUT with the voltage injected, I2 the
* current from OUT to DRV with the current injected (general feedback theorem)
let vx1 = ac1.v(out)
let i2 = -ac2.i(vinject)
let loop = (vx1 + i2)/(1 + vx1 + i2)
let loop_db = db(loop)
let phase = 180/pi*cph(loop)
settype decibel loop_db
meas ac f_unity when loop_db=0
meas ac phase_unity find phase at=f_unity
meas ac phase_dc find phase at=1
meas ac gain_db find loop_db at=1
let pm_deg = phase_unity - phase_dc + 180
let f_above = 2*f_unity
meas ac peak_above_db max loop_db from=$&f_above to=10meg
let shift = phase - phase_dc
meas ac f_180 when shift=-180 cross=1
meas ac gm_db find loop_db at=f_180

* give no margin unless the loop regulates with the start-up released
if $regulating_flag
  print pm_deg gain_db f_unity
else
  echo "bandgap not in regulation at the operating point: Vref $vref_text V"
end
.endc
.end
