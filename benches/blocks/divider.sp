nectar divider testbench

* feed the rail through 10 ohm
* The rail steps down by 10 mV at 20 us and again from 1.46 V at 60 us, so the tap moves
* by about 4 mV each time and the comparator stays put.
VSUP SUP 0 dc {vdd} pwl(0 {vdd} 20u {vdd} 20.001u {vdd-0.01} 40u {vdd-0.01} 41u 1.46 60u 1.46 60.001u 1.45 80u 1.45)
RSUP SUP VDD 10
VIDD VDD VDDDIV 0

* drive the codes through 1k, TRIM=16 and HYST=1
VOK OKS 0 {vdd}
ROK OKS OK 1k
VH0 H0S 0 {vdd}
RH0 H0S HYST0 1k
VH1 H1S 0 0
RH1 H1S HYST1 1k
VT0 T0S 0 0
RT0 T0S TRIM0 1k
VT1 T1S 0 0
RT1 T1S TRIM1 1k
VT2 T2S 0 0
RT2 T2S TRIM2 1k
VT3 T3S 0 0
RT3 T3S TRIM3 1k
VT4 T4S 0 {vdd}
RT4 T4S TRIM4 1k

XDIV VDDDIV 0 OK HYST0 HYST1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VTAP nectar_divider

* load the tap with the comparator
VCMPS CMPS 0 0.6
RCMP CMPS VCMP 1.1meg
VBIAS BIASSUP 0 {vdd}
IBIAS BIASSUP IBN 100n
XBIAS IBN IBN 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCMP VDD 0 VTAP VCMP IBN CMPO nectar_comp

.control
set num_threads=1

* Loop state is set before the first analysis so that it lives in the constant plot
* and survives every later op.
let vcmp = 0.6
let vfall = vector(32)
let code = 0
let hyst = vector(4)
let setting = 0
let rail = 1.55

* read current and tap time constant
save v(vdd) v(vtap) i(vidd)
tran 2n 80u
meas tran idle avg i(vidd) from=15u to=19u
let idd_ua = idle*1e6
echo "idd_ua = $&idd_ua"
meas tran tap_before find v(vtap) at=19.9u
meas tran tap_after find v(vtap) at=39.9u
let tap_mark = tap_before - 0.632*(tap_before - tap_after)
meas tran tap_cross when v(vtap)=$&tap_mark fall=1 from=20u
let tap_tau_us = (tap_cross - 20u)*1e6
echo "tap_tau_us = $&tap_tau_us"
meas tran low_before find v(vtap) at=59.9u
meas tran low_after find v(vtap) at=79.9u
let low_mark = low_before - 0.632*(low_before - low_after)
meas tran low_cross when v(vtap)=$&low_mark fall=1 from=60u
let tap_tau_145_us = (low_cross - 60u)*1e6
echo "tap_tau_145_us = $&tap_tau_145_us"

* sweep the code with OK high
alter vsup dc = 1.55
alter vbias dc = 1.55
alter vok dc = 1.55
alter vh0 dc = 1.55
while code < 32
  let bit0 = (code - 2*floor(code/2))*rail
  let bit1 = (floor(code/2) - 2*floor(code/4))*rail
  let bit2 = (floor(code/4) - 2*floor(code/8))*rail
  let bit3 = (floor(code/8) - 2*floor(code/16))*rail
  let bit4 = floor(code/16)*rail
  alter vt0 dc = $&bit0
  alter vt1 dc = $&bit1
  alter vt2 dc = $&bit2
  alter vt3 dc = $&bit3
  alter vt4 dc = $&bit4
  echo "code $&code"
  op
  let vfall[code] = vcmp*v(vdd)/v(vtap)
  let code = code + 1
end
let steps = vfall[1,31] - vfall[0,30]
let max_step_mv = 1e3*vecmax(steps)
let min_step_mv = 1e3*vecmin(steps)
let monotonic = min_step_mv gt 0
let vfall_code0_mv = 1e3*vfall[0]
let vfall_code16_mv = 1e3*vfall[16]
let vfall_code31_mv = 1e3*vfall[31]
let step_code16_mv = 1e3*steps[16]
echo "max_step_mv = $&max_step_mv"
echo "min_step_mv = $&min_step_mv"
echo "monotonic = $&monotonic"
echo "step_code16_mv = $&step_code16_mv"
echo "vfall_code0_mv = $&vfall_code0_mv"
echo "vfall_code16_mv = $&vfall_code16_mv"
echo "vfall_code31_mv = $&vfall_code31_mv"

* sweep HYST at code 16 with OK low
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 1.55
alter vok dc = 0
while setting < 4
  let level0 = (setting - 2*floor(setting/2))*rail
  let level1 = floor(setting/2)*rail
  alter vh0 dc = $&level0
  alter vh1 dc = $&level1
  op
  let hyst[setting] = 1e3*(vcmp*v(vdd)/v(vtap) - vfall[16])
  let setting = setting + 1
end
let hyst0_mv = hyst[0]
let hyst1_mv = hyst[1]
let hyst2_mv = hyst[2]
let hyst3_mv = hyst[3]
echo "hyst0_mv = $&hyst0_mv"
echo "hyst1_mv = $&hyst1_mv"
echo "hyst2_mv = $&hyst2_mv"
echo "hyst3_mv = $&hyst3_mv"
.endc
.end
