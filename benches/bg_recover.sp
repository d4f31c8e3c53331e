nectar bandgap recovery after collapses with the start-up released

* rail up in 10 us through 10 ohm
Vdd RAIL 0 PWL(0 0 10u {vdd})
Rrail RAIL VDD 10

* whole monitor, its driver gate reachable, TRIMOK high
* The collapse is 3 uA into the OTA output from 300 us, long after the release, which
* turns the driver off.
.subckt collapsed VDD VSS STB VREF BGOK NRST params: length=30u
Xbandgap VDD VSS PG OUT OUT NDG VAT VBT VREF VCMP IBN STB WB nectar_bandgap
Xstart VDD VSS PG OUT NDG VAT VBT BGOK STB WB RAILOK LOWRAIL nectar_bg_start
Xrail VDD VSS WB RAILOK LOWRAIL nectar_railsense
Xdivider VDD VSS OK VSS VDD VSS VSS VSS VSS VDD VTAP nectar_divider
Xcomp VDD VSS VTAP VCMP IBN CMPO nectar_comp
Xschmitt VDD VSS CMPO OK nectar_schmitt
Xrstgate VDD VSS OK BGOK VDD LOWRAIL NRST nectar_rstgate
Cnrst NRST VSS 1p
Ikill VDD OUT PULSE(0 3u 300u 1u 1u {length} 1)
.ends collapsed

* four monitors, collapsed for 5, 30, 100 and 300 us
X5 VDD 0 STB5 VREF5 BGOK5 NRST5 collapsed length=5u
X30 VDD 0 STB30 VREF30 BGOK30 NRST30 collapsed length=30u
X100 VDD 0 STB100 VREF100 BGOK100 NRST100 collapsed length=100u
X300 VDD 0 STB300 VREF300 BGOK300 NRST300 collapsed length=300u

.include cells/nectar_bandgap.spice

.control
set num_threads=1
save v(vdd) v(stb5) v(stb30) v(stb100) v(stb300) v(vref5) v(vref30) v(vref100) v(vref300) v(bgok30) v(nrst30)
tran 0.5u 800u

* regulating before the 30 us collapse, dead after it with NRST low, and back 370 us after it ended
meas tran vref_before find v(vref30) at=299u
meas tran vref_dead min v(vref30) from=330u to=345u
meas tran vref_back find v(vref30) at=700u
meas tran bgok_back find v(bgok30) at=700u
meas tran nrst_dead max v(nrst30) from=320u to=400u
meas tran rail_dead find v(vdd) at=400u
let vref_mv = 1000*vref_back
let dead_nrst_pct = 100*nrst_dead/rail_dead
let dead_mv = 1000*vref_dead
let before_mv = 1000*vref_before
print before_mv dead_mv nrst_dead bgok_back

* give the figures only if the collapse really happened, so the case cannot pass unexercised
if vref_dead lt 0.2
  print vref_mv dead_nrst_pct
else
  echo "the injected current did not collapse the loop: Vref $&dead_mv mV"
end

* count the start-up's restarts after each collapse: rising edges of STB through half the rail
let half = v(vdd)/2
let points = length(time)
foreach length 5 30 100 300
  let high = v(stb$length) gt half
  let restarts = 0
  let k = 1
  while k < points
    if time[k] gt 300u
      if high[k] gt high[k - 1]
        let restarts = restarts + 1
      end
    end
    let k = k + 1
  end
  meas tran collapsed_low min v(vref$length) from=302u to=312u
  meas tran settled find v(vref$length) at=800u
  let collapsed_mv = 1000*collapsed_low
  let settled_mv = 1000*settled
  echo "collapse $length us: lowest Vref $&collapsed_mv mV, restarts $&restarts, Vref $&settled_mv mV at 800 us"
  if collapsed_low lt 0.7
    echo "restarts = $&restarts"
  else
    echo "the $length us collapse did not pull Vref down: $&collapsed_mv mV"
  end
end
.endc
.end
