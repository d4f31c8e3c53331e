nectar bandgap start-up on fast and slow rail ramps

* rails, 1 us and 100 us ramps
Vfast SF 0 PWL(0 0 1u {vdd})
Rfast SF VF 10
Vslow SS 0 PWL(0 0 100u {vdd})
Rslow SS VS 10

* two whole monitors, default codes, TRIMOK high, pins through 1 k
Rf4 F4 VF 1k
Rfh FH VF 1k
Rfok FOK VF 1k
Rfastlow FL 0 1k
Rs4 S4 VS 1k
Rsh SH VS 1k
Rsok SOK VS 1k
Rslowlow SL 0 1k
Xfast VF 0 FL FL FL FL F4 FH FL FOK NF BF nectar_top
Xslow VS 0 SL SL SL SL S4 SH SL SOK NS BS nectar_top
Cnf NF 0 1p
Cns NS 0 1p

.include cells/nectar_top.spice
.include cells/nectar_bandgap.spice

.control
set num_threads=1
save v(xfast.vref) v(xslow.vref)
tran 0.2u 200u

* read each 100 us after its rail settles, both under the row's name
meas tran vref_fast find v(xfast.vref) at=101u
meas tran vref_slow find v(xslow.vref) at=200u
let vref_fast_mv = 1000*vref_fast
let vref_slow_mv = 1000*vref_slow
echo "vref_mv = $&vref_fast_mv"
echo "vref_mv = $&vref_slow_mv"
.endc
.end
