# Design failures

Each entry names the failure as it was first seen in simulation, its cause and the fix now in the cells.

## Bandgap stuck at a few percent of its current at -40 C
Seen on a 100 us ramp at tt, -40 C: Vref stayed near 0.1 V and BGOK rose.
The ratio comparator of the start-up took its tail from the bandgap's own bias, so in the dead
state it had no current, and junction coupling during the ramp left its output high. The start-up
then stayed off.
Fix: an always-on bias (res_high_po into an NMOS diode) feeds the comparator tail and a keeper that
holds its output low whenever the pair is starved.

## Reference moved with the rail and with temperature
Seen at tt: Vref fell 22 mV between a 1.8 V and a 1.55 V rail, and moved 38 mV from -40 to 85 C at
1.55 V.
The 5T OTA drove an NMOS stage, so its output sat one V_GS above ground while its diode side sat one
V_SG below VDD. The systematic offset therefore followed the rail and temperature, and the loop
gain of about 45 dB could not hide it.
Fix: the OTA drives a PMOS stage whose V_SG tracks that of its loads, and an NMOS mirror feeds the
PMOS master. Vref now moves 0.9 mV between 1.8 and 1.55 V at tt, 27 C (bg_supply bench, schematic).

## OTA out of headroom at -40 C
Seen at tt, -40 C: Vref dropped 160 mV at a 1.4 V rail.
The pair gates sat at V_BE (0.82 V), so the tail node left too little room under the load diode.
Fix: the OTA and the ratio comparator sense taps at three quarters of R3.

## Start-up overshoot to the rail on a 1 us ramp
Seen at tt: Vref rose to 1.7 V for 20 us after start-up and took 100 us to settle.
The start-up sink kept pulling the driver gate while the mirror gate was still discharging, and the
OTA's load diode sat at VDD with no current, so the OTA could not pull back for tens of
microseconds.
Fix: a clamp switched in with the sink, a copy of the driver scaled by five, holds the driver gate
where the driver asks for 1.2 to 2.5 times its regulated current, and the load diode is biased with
0.1 uA while the start-up runs. Vref now peaks near 1.1 V for a few microseconds and settles within
80 us of a 1 us ramp at tt (bg_start bench, schematic).

## Start-up held near half current on a slow ramp at ff_hot
Seen in bg_supply at ff_hot with the clamp first scaled by eight: Vref stayed near half its value
until a 1.44 V rail.
The sink and the precharge come from the always-on bias, which follows the rail, so at 1.2 V the
clamp carried half its 1.8 V current and asked for less than the ratio test needs at 85 C.
Fix: the clamp is scaled by five, so it asks for more than the regulated current from 1.2 V up.

## BGOK rose during the start-up overshoot
Seen at tt on a 1 us ramp: BGOK rose 5 us after the ratio test passed, with Vref 16% high.
Fix: the BGOK delay was lengthened to about 100 us with a 3.3 pF capacitor.

## No operating point at ss, -40 C
Seen in the bg_start bench at ss_cold: ngspice found no operating point even with the rail at 0 V.
The kit's nfet_01v8 model bin at W = 0.42 um, L = 20 um fails at ss and -40 C (a single device
with all terminals at 0 V shows it).
Fix: the keeper uses W = 0.5 um. No nfet_01v8 of W = 0.42 um and L = 20 um is used.

## NRST released at 1.18 V on a slow fall
Seen in the func bench at tt: after the falling threshold, NRST rose again at a 1.18 V rail.
Below 1.25 V the OTA output reached its tail node, Vref fell faster than the rail, and the
comparator saw the tap above VCMP. BGOK stayed high, because its ratio test lets go only at
two thirds of the current at 27 C.
Fix: BGOK also needs HOK, from a replica of the driver path that starves 0.02 to 0.13 V of
rail before Vref moves by 1%. A first sense, an LVT device between the OTA output and its
tail, tripped at 1.10 V at ff_hot and at 1.59 V at ss_cold, because its threshold falls with
temperature while the margin it reads rises, so it was replaced.

## Untrimmed spread of 2.1% sigma
Seen in the first 30-sample spread run at tt: the falling threshold had a 32.8 mV sigma against
a 62 mV limit at three sigma.
The PMOS mirror legs (W/L = 4, 100 um2) ran in weak inversion, where each leg matched to only
about 1%.
Fix: every PG leg has L = 20 um, so the main legs are 400 um2 in moderate inversion. The sigma
fell to 16.7 mV.

## BGOK pulse during start-up at ff_hot
Seen in bg_supply at ff_hot: NRST rose to the rail at 1.05 V on the rising ramp.
The delay capacitor was charged by a mirror of the bandgap current, and the start-up overshoot
charged it within microseconds while the comparator still read a low reference.
Fix: the delay capacitor now sits at VDD and is run down by 24 nA of the always-on bias, which
the bandgap current cannot speed up.

## Thresholds moved with the ramp rate
Seen in the trim bench: the hysteresis read 5 to 8 mV larger on a 0.4 V/ms ramp than on a
0.1 V/ms one.
The bandgap loop lags a moving rail by about 2 mV at the reference.
Fix: the trim procedure's ramp and the trimmed benches cross the thresholds at 0.1 V/ms.

## Falling crossing rejected on the simulator's edge steps
Seen in the trim bench at tt, -40 C: the trim procedure refused a good ramp, saying the rail did
not fall at the crossing.
ngspice takes nanosecond steps at the NRST edge, where the supply current lifts the rail by
microvolts, and the direction check compared samples only two steps away.
Fix: the check compares the nearest samples that differ from the crossing by more than 1 mV,
with a test of dense samples and an upward blip at the edge.

## Rising threshold read on a dipped rail
Seen in the trim bench at ff_hot, -40 C, once the rising crossing got the same direction check as
the falling one: the check refused the crossing.
The NRST edge charges its 1 pF from the pin, so the rail behind the 10 ohm source resistor dips by
up to 4 mV at the very sample where the crossing is read. The earlier reading of the rising
threshold had taken that dipped sample.
Fix: the trimmed and review benches record the source side of the resistor as VDD.

## DC sweep too slow for the threshold benches
Seen in the first steps bench: a falling DC sweep of the whole circuit stepped through gmin at
nearly every point and took two minutes a code.
Fix: the steps and spread benches read the thresholds from slow transient ramps (0.6 and
0.1 V/ms), one sawtooth a code.
