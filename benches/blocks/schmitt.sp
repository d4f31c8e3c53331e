nectar Schmitt buffer testbench

* feed the rail through 10 ohm
VSUP SUP 0 {vdd}
RSUP SUP VDD 10
VIDD VDD VDDBUF 0

* drive a slow triangle through 1 MOhm
VIN INS 0 pwl(0 0 10u 0 30u {vdd} 40u {vdd} 60u 0 70u 0)
RIN INS IN 1meg
XBUF VDDBUF 0 IN OK nectar_schmitt

* load with the OK fan-out
CLOAD OK 0 10f

.control
set num_threads=1
save v(sup) v(in) v(ok) i(vidd)
tran 5n 70u
meas tran rail find v(sup) at=1u
let half = rail/2
let tenth = rail/10
let ninetenths = 0.9*rail
meas tran in_up find v(in) when v(ok)=$&half rise=1
meas tran in_down find v(in) when v(ok)=$&half fall=1
meas tran edge_low when v(ok)=$&tenth rise=1
meas tran edge_high when v(ok)=$&ninetenths rise=1
let trip_up_pct = 100*in_up/rail
let trip_down_pct = 100*in_down/rail
let edge_ns = (edge_high - edge_low)*1e9
echo "trip_up_pct = $&trip_up_pct"
echo "trip_down_pct = $&trip_down_pct"
echo "edge_ns = $&edge_ns"
meas tran idle_low avg i(vidd) from=5u to=9u
meas tran idle_high avg i(vidd) from=35u to=39u
meas tran peak max i(vidd) from=10u to=60u
let idd_low_na = idle_low*1e9
let idd_high_na = idle_high*1e9
let idd_peak_ua = peak*1e6
echo "idd_low_na = $&idd_low_na"
echo "idd_high_na = $&idd_high_na"
echo "idd_peak_ua = $&idd_peak_ua"
.endc
.end
