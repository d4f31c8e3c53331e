nectar bandgap loop gain, broken at the driver gate

* rail through 10 ohm
Vdd RAIL 0 {vdd}
Rrail RAIL VDD 10

* monitor blocks as in nectar_top, with OUT and DRV apart
Xbandgap VDD 0 PG OUT DRV NDG VAT VREF VCMP IBN STB WB nectar_bandgap
Xstart VDD 0 PG OUT NDG VAT BGOK STB WB RAILOK LOWRAIL nectar_bg_start
Xrail VDD 0 WB RAILOK LOWRAIL nectar_railsense
Xdivider VDD 0 OK 0 VDD 0 0 0 0 VDD VTAP nectar_divider
Xcomp VDD 0 VTAP VCMP IBN CMPO nectar_comp
Xschmitt VDD 0 CMPO OK nectar_schmitt
Xrstgate VDD 0 OK BGOK VDD LOWRAIL NRST nectar_rstgate
Cnrst NRST 0 1p

* loop break: DC closed through the inductor, AC driven at DRV
Lbreak OUT DRVDC 1T
Vinject DRV DRVDC DC 0 AC 1
Cbreak DRVDC 0 1

* start near the regulated state
.nodeset v(OUT)=1.0 v(DRVDC)=1.0 v(VAT)=0.53 v(PG)=0.9 v(VREF)=0.8

.include cells/nectar_bandgap.spice

.control
set num_threads=1
op
print v(vref) v(out) v(xstart.run) v(stb) v(railok) v(bgok) v(xbandgap.xcore.tail) v(ndg) v(xbandgap.ds)
ac dec 20 1 10meg

* loop gain T = -v(out)/v(drv), phase taken at its unity crossing
let phase = 180/pi*cph(v(out)/v(drv))
meas ac f_unity when vdb(out)=0
meas ac phase_unity find phase at=f_unity
meas ac phase_dc find phase at=1
meas ac gain_db find vdb(out) at=1
let pm_deg = phase_unity - phase_dc + 180
print pm_deg gain_db f_unity
.endc
.end
