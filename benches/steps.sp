nectar-sentry falling threshold of every trim code, one sawtooth per code

* rail: up to 1.45 V, then a 500 us sawtooth per code: 10 us up to 1.70 V, 40 us
* there, 400 us down to 1.45 V, 50 us there
Vbase BASE 0 PWL(0 0 200u 1.45)
Vsaw RAIL BASE PULSE(0 0.25 300u 10u 400u 40u 500u)
Rrail RAIL VDD 10

* trim pins count the codes 0 to 31, one per sawtooth, changing at its bottom
Vt0 T0 0 PULSE(0 1.8 775u 1u 1u 499u 1m)
Vt1 T1 0 PULSE(0 1.8 1.275m 1u 1u 999u 2m)
Vt2 T2 0 PULSE(0 1.8 2.275m 1u 1u 1.999m 4m)
Vt3 T3 0 PULSE(0 1.8 4.275m 1u 1u 3.999m 8m)
Vt4 T4 0 PULSE(0 1.8 8.275m 1u 1u 7.999m 16m)
Rt0 T0 P0 1k
Rt1 T1 P1 1k
Rt2 T2 P2 1k
Rt3 T3 P3 1k
Rt4 T4 P4 1k

* HYST = 1, TRIMOK high
Rh0 H0 VDD 1k
Rh1 H1 0 1k
Rok TOK VDD 1k
Xdut VDD 0 P0 P1 P2 P3 P4 H0 H1 TOK NRST BGOK nectar_top
Cnrst NRST 0 1p

.include cells/nectar_top.spice
.include cells/nectar_bandgap.spice

.control
set num_threads=1
save v(vdd) v(nrst)
tran 1u 16.3m
let half = v(nrst) - 0.5*v(vdd)

* the first falling crossing on each code's downward ramp
let vfall = vector(32)
let code = 0
while code < 32
  let start = 360e-6 + 500e-6*code
  meas tran tcross when half=0 fall=1 td=$&start
  meas tran vcross find v(vdd) at=tcross
  let vfall[code] = 1000*vcross
  let code = code + 1
end

* steps between adjacent codes
let step = vfall[1,31] - vfall[0,30]
let max_step_mv = vecmax(step)
let min_step_mv = vecmin(step)
let monotonic = 0
if min_step_mv > 0
  let monotonic = 1
end
let code0_mv = vfall[0]
let code31_mv = vfall[31]
print max_step_mv min_step_mv monotonic code0_mv code31_mv
.endc
.end
