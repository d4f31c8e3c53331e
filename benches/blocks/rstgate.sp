nectar reset gate testbench

* feed the rail through 10 ohm
VSUP SUP 0 0
RSUP SUP VDD 10
VIDD VDD VDDGATE 0

* drive the inputs from inverters on the rail
VCOK COK 0 1.8
VCBG CBG 0 1.8
VCTR CTR 0 1.8
XPOK OK COK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOK OK COK 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPBG BGOK CBG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBG BGOK CBG 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPTR TRIMOK CTR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNTR TRIMOK CTR 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* LOWRAIL held low, as from the rail sense on a good rail
XNLR LOWRAIL VDD 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

XGATE VDDGATE 0 OK BGOK TRIMOK LOWRAIL NRST nectar_rstgate
CNRST NRST 0 1p

.control
set num_threads=1
save v(vdd) v(nrst) v(ok) v(trimok) i(vidd)

* ramp in 1 us, inputs low
alter vsup pwl = [ 0 0 1u 1.8 5u 1.8 ]
tran 1n 5u
let above = v(vdd) ge 0.9
let ratio = 100*above*v(nrst)/(v(vdd) + 1e-3)
let nrst_max_pct_1us = vecmax(ratio)
echo "nrst_max_pct_1us = $&nrst_max_pct_1us"

* ramp in 100 us, then release and brown out
* The rail steps to 1.45 V before OK falls, as in a brown-out at the slow corner.
alter vsup pwl = [ 0 0 100u 1.8 130u 1.8 131u 1.45 140u 1.45 ]
alter vcok pwl = [ 0 1.8 110u 1.8 110.001u 0 135u 0 135.001u 1.8 ]
alter vcbg pwl = [ 0 1.8 112u 1.8 112.001u 0 ]
alter vctr pwl = [ 0 1.8 120u 1.8 120.001u 0 ]
tran 1n 140u
let above = v(vdd) ge 0.9
let before = time le 119u
let ratio = 100*above*before*v(nrst)/(v(vdd) + 1e-3)
let nrst_max_pct_100us = vecmax(ratio)
echo "nrst_max_pct_100us = $&nrst_max_pct_100us"

* time release and assertion
meas tran in_rise when v(trimok)=0.9 rise=1 from=119u
meas tran out_rise when v(nrst)=0.9 rise=1 from=119u
meas tran edge_low when v(nrst)=0.18 rise=1 from=119u
meas tran edge_high when v(nrst)=1.62 rise=1 from=119u
meas tran in_fall when v(ok)=0.725 fall=1 from=134u
meas tran out_fall when v(nrst)=0.725 fall=1 from=134u
meas tran fall_high when v(nrst)=1.305 fall=1 from=134u
meas tran fall_low when v(nrst)=0.145 fall=1 from=134u
let release_ns = (out_rise - in_rise)*1e9
let release_edge_ns = (edge_high - edge_low)*1e9
let assert_ns = (out_fall - in_fall)*1e9
let assert_edge_ns = (fall_low - fall_high)*1e9
echo "release_ns = $&release_ns"
echo "release_edge_ns = $&release_edge_ns"
echo "assert_ns = $&assert_ns"
echo "assert_edge_ns = $&assert_edge_ns"

* read current in reset and released
meas tran idle_reset avg i(vidd) from=105u to=109u
meas tran idle_released avg i(vidd) from=125u to=129u
let idd_reset_ua = idle_reset*1e6
let idd_released_ua = idle_released*1e6
echo "idd_reset_ua = $&idd_reset_ua"
echo "idd_released_ua = $&idd_released_ua"
.endc
.end
