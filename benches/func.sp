nectar-sentry whole monitor on a slow rise and fall, default codes

* rail: rise in 200 us, hold, fall to 0.85 V at 0.475 V/ms
Vrail RAIL 0 PWL(0 0 200u {vdd} 400u {vdd} 2.4m 0.85)
Rrail RAIL VDD 10

* pins through 1 k: TRIM = 16, HYST = 1, TRIMOK high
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
save v(vdd) v(nrst)
tran 1u 2.4m

* release, then assertion on the fall
meas tran t_release when v(nrst)=0.9 rise=1
meas tran t_assert when v(nrst)=0.8 fall=1 td=t_release
let half = v(nrst) - 0.5*v(vdd)
meas tran t_cross when half=0 fall=1 td=t_release
meas tran vfall_v find v(vdd) at=t_cross

* any rise of NRST above VDD/2 between assertion and a 0.9 V rail fails the figure
meas tran t_low when v(vdd)=0.9 fall=1 td=t_cross
meas tran again_v max half from=t_assert to=t_low
let vfall_mv = 1000*vfall_v
if again_v > 0
  let vfall_mv = 0
end
print vfall_mv again_v
.endc
.end
