nectar bandgap and BGOK against a slowly moving rail

* rail: 0 to 1.0 V in 100 us, up to 1.98 V and back to 0.9 V at 0.4 V/ms
Vrail RAIL 0 PWL(0 0 100u 1.0 2.55m 1.98 2.65m 1.98 5.35m 0.9)
Rrail RAIL VDD 10

* default codes, TRIMOK high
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
save v(vdd) v(bgok) v(xdut.vref) v(nrst)
tran 2u 5.35m

* BGOK edges
meas tran t_bgok_rise when v(bgok)=0.6 rise=1
meas tran bgok_rise_v find v(vdd) at=t_bgok_rise
meas tran t_bgok_fall when v(bgok)=0.6 fall=1 td=2.65m
meas tran bgok_fall_v find v(vdd) at=t_bgok_fall

* lowest rail on the fall with Vref within 1 mV and 1% of its value at the top
meas tran vref_top find v(xdut.vref) at=2.6m
let low_1mv = vref_top - 1m
let low_1pct = 0.99*vref_top
meas tran t_1mv when v(xdut.vref)=$&low_1mv fall=1 td=2.65m
meas tran vmin_1mv_v find v(vdd) at=t_1mv
meas tran t_1pct when v(xdut.vref)=$&low_1pct fall=1 td=2.65m
meas tran vmin_1pct_v find v(vdd) at=t_1pct

* largest NRST share of the rail below 1.45 V, on the rise and on the fall
let share = v(nrst)/v(vdd)
meas tran t_145_up when v(vdd)=1.45 rise=1
meas tran nrst_rise_max max share from=100u to=t_145_up
meas tran t_145 when v(vdd)=1.45 fall=1 td=2.65m
meas tran nrst_low_max max share from=t_145 to=5.35m
let nrst_rise_max_pct = 100*nrst_rise_max
let nrst_low_max_pct = 100*nrst_low_max
print bgok_rise_v bgok_fall_v vref_top vmin_1mv_v vmin_1pct_v nrst_rise_max_pct nrst_low_max_pct
.endc
.end
