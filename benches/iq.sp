nectar-sentry quiescent current at the corner rail

* rail up in 100 us, settled for 400 us
Vrail RAIL 0 PWL(0 0 100u {vdd})
Rrail RAIL VDD 10

* default codes, TRIMOK high; pins draw no current once settled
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
save v(vdd) v(nrst) i(vrail)
tran 1u 500u

* average over the last 50 us, released
meas tran released find v(nrst) at=450u
meas tran supply find v(vdd) at=450u
meas tran idd avg i(vrail) from=450u to=500u
let idd_ua = -1e6*idd

* give no figure unless NRST is released, since the idle current is the released one
if released < 0.9*supply
  echo "error: NRST is not released at 450 us, so there is no idle current to give"
else
  print idd_ua released
end
.endc
.end
