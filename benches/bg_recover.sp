nectar bandgap recovery after a collapse with the start-up released

* rail up in 10 us through 10 ohm
Vdd RAIL 0 PWL(0 0 10u {vdd})
Rrail RAIL VDD 10

* monitor blocks as in nectar_top, with the driver gate reachable
Xbandgap VDD 0 PG OUT OUT NDG VAT VBT VREF VCMP IBN STB WB nectar_bandgap
Xstart VDD 0 PG OUT NDG VAT VBT BGOK STB WB RAILOK LOWRAIL nectar_bg_start
Xrail VDD 0 WB RAILOK LOWRAIL nectar_railsense
Xdivider VDD 0 OK 0 VDD 0 0 0 0 VDD VTAP nectar_divider
Xcomp VDD 0 VTAP VCMP IBN CMPO nectar_comp
Xschmitt VDD 0 CMPO OK nectar_schmitt
Xrstgate VDD 0 OK BGOK VDD LOWRAIL NRST nectar_rstgate
Cnrst NRST 0 1p

* collapse: 3 uA into the OTA output for 30 us, long after the release, turns the driver off
Ikill VDD OUT PULSE(0 3u 300u 1u 1u 30u 1)

.include cells/nectar_bandgap.spice

.control
set num_threads=1
save v(vref) v(stb) v(bgok) v(nrst) v(vdd)
tran 0.5u 700u

* regulating before the collapse, dead after it with NRST low, and back 370 us after it ended
meas tran vref_before find v(vref) at=299u
meas tran vref_dead min v(vref) from=330u to=345u
meas tran vref_back find v(vref) at=700u
meas tran bgok_back find v(bgok) at=700u
meas tran nrst_dead max v(nrst) from=320u to=400u
meas tran rail_dead find v(vdd) at=400u
let vref_mv = 1000*vref_back
let dead_nrst_pct = 100*nrst_dead/rail_dead
let dead_mv = 1000*vref_dead
let before_mv = 1000*vref_before
print before_mv dead_mv nrst_dead bgok_back

* give the figure only if the collapse really happened, so the case cannot pass unexercised
if vref_dead lt 0.2
  print vref_mv dead_nrst_pct
else
  echo "the injected current did not collapse the loop: Vref $&dead_mv mV"
end
.endc
.end
