nectar divider tap ratio, one mismatch sample

* hold the rail at the 1.55 V threshold through 10 ohm
VSUP SUP 0 1.55
RSUP SUP VDD 10

* set the default codes through 1 k (TRIM = 16, HYST = 1, OK high)
ROK OK VDD 1k
RH0 HYST0 VDD 1k
RH1 HYST1 0 1k
RT0 TRIM0 0 1k
RT1 TRIM1 0 1k
RT2 TRIM2 0 1k
RT3 TRIM3 0 1k
RT4 TRIM4 VDD 1k
XDIV VDD 0 OK HYST0 HYST1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VTAP nectar_divider

.include cells/nectar_divider.spice

.control
set num_threads=1
op

* divide the tap by the rail at the divider's own pin
let tap_ratio = v(vtap)/v(vdd)
print tap_ratio
.endc
.end
