nectar bandgap OTA input offset, one mismatch sample

* ramp the rail up in 200 us through 10 ohm, then hold it
Vrail RAIL 0 PWL(0 0 200u {vdd})
Rrail RAIL VDD 10

* run the bandgap with its start-up, VCMP loaded like the comparator gate
Xbandgap VDD 0 PG OUT OUT NDG VAT VBT VREF VCMP IBN STB WB nectar_bandgap
Xstart VDD 0 PG OUT NDG VAT VBT BGOK STB WB RAILOK LOWRAIL nectar_bg_start
Xrail VDD 0 WB RAILOK LOWRAIL nectar_railsense
Cvcmp VCMP 0 50f

.include cells/nectar_bandgap.spice
.include cells/nectar_bg_start.spice
.include cells/nectar_railsense.spice

.control
set num_threads=1
save v(vdd) v(vref) v(vcmp) v(vat) v(vbt) v(bgok)
tran 2u 800u

* read the settled loop, 600 us after the rail
meas tran rail find v(vdd) at=800u
meas tran bgok_v find v(bgok) at=800u
meas tran vref_v find v(vref) at=800u
meas tran vcmp_v find v(vcmp) at=800u
meas tran vat_v find v(vat) at=800u
meas tran vbt_v find v(vbt) at=800u

* take the OTA input error, VBT less VAT at the taps
* Figures are printed only with BGOK high, so a sample whose bandgap did not start
* leaves them missing and is counted as failed.
let ota_offset_mv = 1000*(vbt_v - vat_v)
let vref_mv = 1000*vref_v
let vcmp_mv = 1000*vcmp_v
if bgok_v > 0.9*rail
  print ota_offset_mv vref_mv vcmp_mv
else
  echo "bandgap not in regulation: BGOK = $&bgok_v V"
end
.endc
.end
