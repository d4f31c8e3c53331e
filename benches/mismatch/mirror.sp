nectar bandgap mirror leg currents, one mismatch sample

* ramp the rail up in 200 us through 10 ohm, then hold it
Vrail RAIL 0 PWL(0 0 200u {vdd})
Rrail RAIL VDD 10

* run the bandgap with its start-up
Xbandgap VDD 0 PG OUT OUT NDG VAT VBT VREF VCMP IBN STB WB nectar_bandgap
Xstart VDD 0 PG OUT NDG VAT VBT BGOK STB WB RAILOK LOWRAIL nectar_bg_start
Xrail VDD 0 WB RAILOK LOWRAIL nectar_railsense
Cvcmp VCMP 0 50f

.include cells/nectar_bandgap.spice
.include cells/nectar_bg_start.spice
.include cells/nectar_railsense.spice

.control
set num_threads=1
save v(vdd) v(bgok) @m.xbandgap.xcore.xmp1c.msky130_fd_pr__pfet_01v8[id] @m.xbandgap.xcore.xmp1d.msky130_fd_pr__pfet_01v8[id]
+ @m.xbandgap.xcore.xmp2c.msky130_fd_pr__pfet_01v8[id] @m.xbandgap.xcore.xmp2d.msky130_fd_pr__pfet_01v8[id]
+ @m.xbandgap.xcore.xmp3c.msky130_fd_pr__pfet_01v8[id] @m.xbandgap.xcore.xmp3d.msky130_fd_pr__pfet_01v8[id]
tran 2u 800u

* read the leg currents: VA (MP1), VB (MP2) and VREF (MP3), each through its lower units C and D
meas tran rail find v(vdd) at=800u
meas tran bgok_v find v(bgok) at=800u
meas tran leg_a_c find @m.xbandgap.xcore.xmp1c.msky130_fd_pr__pfet_01v8[id] at=800u
meas tran leg_a_d find @m.xbandgap.xcore.xmp1d.msky130_fd_pr__pfet_01v8[id] at=800u
meas tran leg_b_c find @m.xbandgap.xcore.xmp2c.msky130_fd_pr__pfet_01v8[id] at=800u
meas tran leg_b_d find @m.xbandgap.xcore.xmp2d.msky130_fd_pr__pfet_01v8[id] at=800u
meas tran leg_ref_c find @m.xbandgap.xcore.xmp3c.msky130_fd_pr__pfet_01v8[id] at=800u
meas tran leg_ref_d find @m.xbandgap.xcore.xmp3d.msky130_fd_pr__pfet_01v8[id] at=800u
let leg_a = leg_a_c + leg_a_d
let leg_b = leg_b_c + leg_b_d
let leg_ref = leg_ref_c + leg_ref_d

* divide by the VA leg, in percent
let mirror_b_pct = 100*(leg_b/leg_a - 1)
let mirror_ref_pct = 100*(leg_ref/leg_a - 1)
let leg_a_ua = 1e6*leg_a
if bgok_v > 0.9*rail
  print mirror_b_pct mirror_ref_pct leg_a_ua
else
  echo "bandgap not in regulation: BGOK = $&bgok_v V"
end
.endc
.end
