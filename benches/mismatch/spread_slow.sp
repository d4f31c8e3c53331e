nectar-sentry untrimmed falling threshold on a slow ramp, one mismatch sample

* rail: up to 1.8 V, then down through the threshold at 0.01 V/ms
* The spread deck with its ramp five times slower, to show that its 0.05 V/ms ramp reads
* a static threshold. Everything else is unchanged, so a seed draws the same sample.
Vrail RAIL 0 PWL(0 0 200u 1.8 400u 1.8 450u 1.65 20.45m 1.45)
Rrail RAIL VDD 10

* default codes: TRIM = 16, HYST = 1, TRIMOK high
Rt0 T0 0 1k
Rt1 T1 0 1k
Rt2 T2 0 1k
Rt3 T3 0 1k
Rt4 T4 VDD 1k
Rh0 H0 VDD 1k
Rh1 H1 0 1k
Rok TOK VDD 1k
Xdut VDD 0 T0 T1 T2 T3 T4 H0 H1 TOK NRST BGOK nectar_top
Cnrst NRST 0 1p

.include cells/nectar_top.spice
.include cells/nectar_bandgap.spice

.control
set num_threads=1
save v(vdd) v(nrst) v(xdut.vref) v(xdut.vat) v(xdut.vbt)
tran 2u 20.45m

* falling threshold, printed as its distance from the 1550 mV target
* The sign-off takes the mean plus and minus three sigma over the samples, so the row
* holds the untrimmed offset and its spread together.
let half = v(nrst) - 0.5*v(vdd)
meas tran t_cross when half=0 fall=1 td=450u
meas tran vcross find v(vdd) at=t_cross
let threshold_mv = 1000*vcross
let vfall_mv = threshold_mv - 1550

* reference and OTA input error at 1.8 V
meas tran vref_v find v(xdut.vref) at=400u
meas tran error_v find v(xdut.vbt) at=400u
meas tran vat_v find v(xdut.vat) at=400u
let vref_mv = 1000*vref_v
let ota_error_mv = 1000*(error_v - vat_v)
print vfall_mv threshold_mv vref_mv ota_error_mv
.endc
.end
