nectar comparator testbench

* feed the rail through 10 ohm: up in 100 us, then held while the bandgap settles
VSUP SUP 0 PWL(0 0 100u {vdd})
RSUP SUP VDD 10
VIDD VDD VDDCMP 0

* bias from the bandgap's own IBN leg, with its start-up and rail sense, as in the monitor
Xbandgap VDD 0 PG OUT OUT NDG VAT VBT VREF BGCMP IBN STB WB nectar_bandgap
Xstart VDD 0 PG OUT NDG VAT VBT BGOK STB WB RAILOK LOWRAIL nectar_bg_start
Xrail VDD 0 WB RAILOK LOWRAIL nectar_railsense

* drive VCMP and the tap through their source impedances
VCMPS CMPS 0 0.6
RCMP CMPS VCMP 1.1meg
VINP INPS 0 pwl(0 0.58 320u 0.58 320.01u 0.62 340u 0.62 340.01u 0.58 360u 0.58 1360u 0.61 2360u 0.59)
RINP INPS INP 700k

XCMP VDDCMP 0 INP VCMP IBN CMPO nectar_comp

.include cells/nectar_bandgap.spice

* load with the Schmitt buffer
XBUF VDD 0 CMPO OK nectar_schmitt

.control
set num_threads=1

* Loop state is set before the first analysis so that it lives in the constant plot
* and survives every later tran.
let rail = 1.6
* 9.9 stands for no rail at all
let lowest = 9.9
let working = 1

save v(sup) v(inp) v(vcmp) v(cmpo) v(ok) i(vidd)
tran 10n 2360u
meas tran supply find v(sup) at=300u
let half = supply/2

* time the decision at 20 mV overdrive
meas tran t_rise when v(cmpo)=$&half rise=1 from=320u
meas tran t_fall when v(cmpo)=$&half fall=1 from=340u
let decide_rise_us = (t_rise - 320u)*1e6
let decide_fall_us = (t_fall - 340u)*1e6
echo "decide_rise_us = $&decide_rise_us"
echo "decide_fall_us = $&decide_fall_us"
meas tran ok_rise when v(ok)=$&half rise=1 from=320u
meas tran ok_fall when v(ok)=$&half fall=1 from=340u
let ok_rise_us = (ok_rise - 320u)*1e6
let ok_fall_us = (ok_fall - 340u)*1e6
echo "ok_rise_us = $&ok_rise_us"
echo "ok_fall_us = $&ok_fall_us"

* read idle current, output low and high
meas tran idle_low avg i(vidd) from=315u to=319u
meas tran idle_high avg i(vidd) from=335u to=339u
let idd_low_ua = idle_low*1e6
let idd_high_ua = idle_high*1e6
echo "idd_low_ua = $&idd_low_ua"
echo "idd_high_ua = $&idd_high_ua"

* find trip points on the triangle
meas tran inp_up find v(inp) when v(cmpo)=$&half rise=2
meas tran inn_up find v(vcmp) when v(cmpo)=$&half rise=2
meas tran inp_down find v(inp) when v(cmpo)=$&half fall=2
meas tran inn_down find v(vcmp) when v(cmpo)=$&half fall=2
let trip_up_mv = (inp_up - inn_up)*1e3
let trip_down_mv = (inp_down - inn_down)*1e3
let hyst_mv = trip_up_mv - trip_down_mv
let offset_mv = (trip_up_mv + trip_down_mv)/2
echo "hyst_mv = $&hyst_mv"
echo "offset_mv = $&offset_mv"

* find the lowest rail resolving 5 mV
* The output level is read 5 us after each step, so a rail that fails leaves no failed measure.
* Each rail is reached on its own ramp, so the bias is the bandgap's own at that rail.
alter vinp pwl = [ 0 0.595 310u 0.595 310.01u 0.605 320u 0.605 320.01u 0.595 330u 0.595 ]
while rail > 1.09
  echo "checking the 5 mV decision at $&rail V"
  alter vsup pwl = [ 0 0 100u $&rail 330u $&rail ]
  tran 10n 330u
  meas tran out_high find v(cmpo) at=315u
  meas tran out_low find v(cmpo) at=325u
  if out_high > 0.9*rail
    if out_low < 0.1*rail
      if working > 0
        let lowest = rail
      end
    else
      let working = 0
    end
  else
    let working = 0
  end
  let rail = rail - 0.02
end
echo "vdd_min_5mv = $&lowest"
.endc
.end
