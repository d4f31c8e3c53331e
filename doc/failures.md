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
HOK was later replaced by the rail sense's RAILOK, a replica of the PMOS master on the always-on
bias, because HOK's sink ran on the bandgap's own bias and left HOK high once the rail fell fast.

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

## Comparator three microseconds late at 1.40 V
Seen in the dips bench at tt: on a 1 us fall to 1.40 V the comparator output fell 3 us after the
tap crossed VCMP, although the overdrive was 60 mV.
The loads had been made W = 20, L = 4 for matching, so each latch node carried about 1.7 pF
against a 0.2 uA tail.
Fix: loads of W = 10, L = 2 with a cross pair 10% narrower. The decision now takes about 1 us
after the crossing, and the hysteresis spread stays small.

## Reference sagged 3% on an 8 V/ms fall
Seen in the dips bench at every corner: on a fall to 1.0 V in 100 us NRST was asserted 6 to 8 us
after the rail passed 1.53 V. A deck of the same fall at tt (schematic, not kept) showed Vref falling
from 808 to 782 mV, so the comparator tripped near 1.48 V.
The OTA runs on 40 nA, and its output node carried about 0.18 pF more to VSS than its diode node.
A falling rail drew that difference out of the output, which the OTA could only supply with 2.3 mV
of input error, ten times larger at Vref.
Fix: a 0.18 pF MIM from the diode node X to VSS balances the two nodes. The same fall now asserts
NRST 0.7 to 1.5 us after 1.53 V, and the trimmed hysteresis read on 0.1 V/ms ramps fell by 1 mV.

## LOWRAIL too slow on a 0.9 V rail at ss, -40 C
Seen in the dips bench at ss_cold: on a 1 us fall to 0.9 V NRST was asserted after 6 us.
The rail sense's output PMOS (W = 2, L = 1) had only 0.9 V of V_SG and lifted LOWRAIL at about
0.2 V/us.
Fix: PMOS W = 8, L = 0.5, with a weak NMOS (W = 0.42, L = 2) beside it.

## Power loss to 0.5 V not caught at ss, -40 C
Seen in the por bench at ss_cold: after 20 us at 0.5 V NRST was released 0.6 us into the return,
and BGOK's delay did not restart.
During the loss the always-on bias barely conducts, so RAILOK floated near 0.6 V and the output
NMOS discharged LOWRAIL before the delay capacitor was empty. Capacitors tried first on GR, RAILOK
and LOWRAIL either slowed the fall detection or coupled LOWRAIL below ground on a fast fall, and
a kick of the rising rail into a resistor came too late from a 0.5 V start.
Fix: VF holds the rail's charge for a few microseconds. A fast loss opens two PMOS from VF, one
into LOWRAIL and one into CATCH, which holds RAILOK low until the rail is back. The delay is now
reset during the loss at every corner.

## Large replica slowed the fall detection
Seen in the dips bench at ss_cold: with the replica PMOS at W = 5.6, L = 20 a 1 us fall to 1.0 V
was asserted only after 4.2 us.
Its gate capacitance (about 2 pF) held GR for microseconds, so the replica kept running after the
rail had fallen.
Fix: W = 2.8, L = 10 at the same current density, with RR lengthened to keep the trip.

## Ratio test moved with a narrower replica resistor
Seen in review_release at tt: after the start-up replica leg was cut to a quarter of the branch
current, its resistors scaled by four in a narrower res_high_po made the test let go at 49% of the
regulated current in place of 67%.
The narrow resistor's end and width terms do not scale with length.
Fix: the lengths were set from two runs (1697 and 5092 um at w = 0.35). The test now lets go at
66%, 76% and 56% of the regulated current at tt, ss_cold and ff_hot.

## Planted OTA fault no longer caught
Seen in the sign-off's fault check once the core had its layout key: the swapped OTA inputs no
longer broke the start-up row.
A drawn block is simulated from its extracted layout, so a patch to its schematic changes nothing
that the rows simulate.
Fix: the patch now belongs to the core's own configuration, where LVS catches it, and a new circuit
fault in a schematic cell (the start-up sink switched by the wrong net) guards the start-up row.

## Model parts lost their state together in a DC sweep
Seen in the model bench's first yield run at tt: 400 parts fell at the same rail, 20 mV above the
nominal part, with a 42% yield.
Where one part's comparator flipped, the DC sweep failed to converge, and ngspice solved the point
again from a fresh operating point, which reset the held state of every other part.
Fix: the model's parts are read on a transient ramp at 0.1 V/ms, the speed of the transistors'
untrimmed ramp, and each part's crossing is taken from the written NRST.

## Model read at 27 C on the slow corner
Seen in the model bench at ss_cold: the model's threshold at code 16 was 2.9 mV above the
transistors', and 2.3 mV above the model's own run at -40 C.
The model's ramp deck set no temperature, so ngspice ran it at 27 C while the transistors ran at
the corner's -40 C.
Fix: the deck sets the corner's temperature. The error at ss_cold fell to 0.63 mV.

## Trim loader captured codes after otp_valid had gone
Seen in the review's Icarus runs of the first loader design: a 5-clock otp_valid pulse was loaded
six clocks after it rose, after the OTP reader had stopped driving its code, and TRIMOK rose on
code 0.
One 4-clock filter on the OR of both requests counted a pulse that ended before the capture, and a
loaded code was kept even when its request went away.
Fix: each request is filtered on its own and must stay high through the wait, otherwise the codes
return to 16 and 1 (review finding L1).

## Loader hold slack negative at the low rail
Seen in ctrl_flow when the routed loader was first timed on the PDK's slowest library (ss, -40 C,
1.28 V): setup slack 1.13 ns but hold slack -0.26 ns.
At that rail the clock tree's delay grows while the short paths between flops stay short, and the
flow repaired hold only at its own two corners (then ss 100 C 1.60 V and ff).
Fix: the flow's slow corner is the 1.28 V library, so the flow repairs hold there (hold slack
0.40 ns at that corner in the next run).

## Bandgap held at part of its current at ff, -40 C under mismatch
Seen in bg_start over 60 mismatch samples at ff_cold (ff, 1.62 V, -40 C, resistors and capacitors
high), extracted core: 12 values outside 760 to 840 mV. Sample 29 on the 1 us ramp stayed at 566 mV
with BGOK low. Nominal, the loop bench's operating point at the same corner was a partial state with
the start-up's ratio comparator undecided (RUN 0.61 V on a 1.62 V rail).
Two causes. In sample 29 the ratio test never passed: the clamp held the driver at 27 nA, and the
driver's NMOS mirror, a 0.5 um2 diode against its 12.5 um2 copy, gave only 12 times that in place of
25, so the branch carried 1.07 times V_BE/R3 against the test's 1.25. The forcing could not reach
the test. In the nominal case the sink and the clamp both followed RUN, so a half-decided RUN held
the loop at the test's threshold.
Fix: a latch between the ratio test and the start-up. The test sets it, and only the rail sense's
LOWRAIL clears it, so the start-up is either fully on or off above the rail sense's trip. The sink is
doubled and the clamp is six drivers on a sixth of the source resistor, and the driver's mirror is
1 and 25 um2 at L = 2, so the forced current clears the test at every corner and sample. Over 60
samples at ff_cold (schematic) Vref now reads 793 to 825 mV.

## Loop bench found the zero-current state
Seen in bg_loop after the latch went in: at tt and ff_cold the operating point had Vref at 0.1 mV and
no margin was printed.
With the latch released the start-up forces nothing, so a DC solution can settle on the loop's own
zero-current state, which the product leaves at power-up. Node sets near the regulated state did not
hold at every corner.
Fix: the bench takes its operating point from ngspice's transient operating point (optran), a 10 us
rail ramp held for 400 us, so the latch passes through start-up as in the product. It breaks the loop
with a series voltage and a shunt current injection at the driver gate (general feedback theorem),
since an inductor break is open in that transient, and prints no margin unless the loop regulates.

## Phase margin lost to the fourfold mirror
Seen in bg_loop with the mirror legs at W = L = 40: 39.6 to 44.0 deg at the four corners (schematic).
The legs' gate capacitance moved the PG pole from about 130 kHz to about 30 kHz, near the 12 kHz
unity-gain frequency. A larger compensation capacitor (7.5 pF) restored the margin but slowed the
start-up, and Vref read 846 and 892 mV 100 us after a 1 us ramp at ss_cold and ff_cold.
Fix: a 1.1 MOhm resistor in series with the 5 pF puts a zero near the unity-gain frequency. The margin
is 59.6 to 67.0 deg on the extracted core with a gain margin of 10 to 11 dB.

## Brown-out response 5.05 us at ss, -40 C
Seen in the step bench at ss_cold (schematic) after the compensation zero went in: NRST fell 5.05 us
after the start of the 1.8 to 1.45 V step, against 2.3 us before.
The series resistor let the driver gate lag the rail. Its V_SG fell by about 30 mV during the edge,
the mirror lost half its drive and Vref sagged by 35 mV, so VCMP fell with the tap. Before, Vref had
risen during the same step and so sped the comparator. The divider's tap also lagged the rail by
about 1 us.
Fix: a 1 pF MIM from VDD to the driver gate takes the gate along with the rail, and a MIM across the
divider's upper arm lets the tap follow most of a fast step at once. The step now asserts in 3.0 us
at ss_cold (schematic).

## Untrimmed threshold 6 mV high after the larger pair
Seen in the func bench at tt (schematic): the falling threshold at default codes read 1557.4 mV
against 1551.0 mV before, and the 30-sample spread read 60.2 mV against the 62 mV limit.
The OTA's two drains sat 17 mV apart (the driver's V_SG below the loads'), which gave a systematic
offset of 0.16 mV, ten times that at Vref. The fourfold legs added 0.13% through their higher output
resistance.
Fix: the driver is W = 12 (was 20), so its V_SG equals the loads' and the systematic offset is
-0.05 mV. The threshold at default codes is 1553 mV and the spread reads 55.8 mV (schematic).

## NRST asserted late on an 8 V/ms fall at ff, -40 C
Seen in dips on the first extraction of the whole reference: on the fall to 1.0 V in 100 us NRST was
asserted 5.35 us after the rail passed 1.53 V at ff_cold, and 4.4 us at tt and ss_cold.
The extracted X carries 14 fF more to VSS than OUT, and the start-up and driver hang on OUT, so the
balance capacitor sized on the schematic was too small and Vref sagged by 13 mV during the fall. A
larger one lifts Vref instead, which asserts NRST before the rail reaches 1.53 V at tt.
Fix: CBAL is 12 um square (was 9.5), which holds Vref within 6 mV during the fall at every corner.
The fall now asserts 1.1 to 3.7 us after 1.53 V.

## Rail-sense trip 3.8 sigma under the threshold at ff, -40 C
Seen in the rail sense's block bench over 200 mismatch samples at ff_cold: the trip had a mean of
1.444 V and a sigma of 23 mV, and its largest sample was 1.513 V, so the lowest trimmed falling
threshold (1.53 V) sat only 3.8 sigma above the mean.
About 0.25 V of the trip was the drop across RR, set by the sink current, so every 1% of current
error moved the trip by about 2.5 mV. Gate offsets of 2 mV, one device at a time (schematic,
ff_cold, not kept), put the largest terms on the always-on bias diode outside the block (14 mV
of sigma), then the compare and replica PMOS (10 and 9 mV), then the compare sinks.
Fix: each PMOS and each sink unit has its own source resistor, and RR was shortened to keep the
trip near 1.42 to 1.45 V at -40 C. The resistors degenerate the mirror and the sinks, so a
threshold offset of the bias diode or of any unit moves its current two to three times less.
Over 200 samples at ff_cold the trip now has a mean of 1.422 V, 9.4 sigma under 1.53 V, a sigma
of 11.5 mV and a largest sample of 1.454 V. The sigma stays between 10.9 and 11.6 mV at every
corner from -40 to 85 C, and the narrowest margin is 6.8 sigma, at ss_cold and -40 C (block
bench, schematic). The nominal trip sits 52 to 135 mV above the bandgap's 1% point at the four
corners and -40, 27 and 85 C, against 12 to 117 mV before, and the monitor draws 24 nA less at tt.

## NRST at the rail through a fast dip to 0.7 V
Seen in the dips bench at ss_cold and ff_cold: on a 100 ns fall from 1.62 to 0.70 V, held 5 us,
NRST stayed at the rail through the whole dip, and was still at 75 to 77% of the rail when the
rail passed 0.9 V on the return.
At 0.7 V and -40 C no PMOS of the chain conducts, so only the power-loss catch can lift
LOWRAIL. Its PMOS (XMPF, L = 0.5) needs about 0.9 V of V_SG at -40 C, and VF was only 0.92 V
above the rail and falling. LOWRAIL reached 0.08 V.
Fix: XMPF has L = 0.2. At ss, -40 C it conducts 65 nA at a V_SG of 0.8 V, against 1.3 nA at
L = 0.5. L = 0.15 was rejected because it leaks 0.15 uA at ff, 85 C. The share of the rail is
now at most 0.05% over 20 us from the first 0.9 V crossing of the return at tt, ss_cold, ff_hot
and ff_cold (dips bench, extracted core, other blocks schematic).

## NRST at 29% of the rail after a power loss at ff_cold
Seen in the por bench at ff_cold while XMPK also had L = 0.2: on the 1 us return after 50 us at
0 V, NRST rose to 29% of the rail.
During the loss CATCH leaked back into VF through the shorter XMPK and fell to 0.26 V, against
0.44 V at L = 0.5. RAILOK therefore rose early on the return, and the rail sense's XMNL pulled
LOWRAIL down while BGOK still glitched high and the reset gate's G dipped.
Fix: XMPK keeps L = 0.5. A dip to 0.7 V needs only XMPF, since the compare sinks still hold
RAILOK low at that rail. After the loss NRST now peaks at 0.014% of the rail at ff_cold (por
bench, extracted core, other blocks schematic).

## Untrimmed spread worse with the OTA at four times its area
Seen in a copy of the core's schematic (the third attempt at the stretch spread): the pair at
W = 60 in 8 fingers and the loads at W = 80, L = 20 gave 68.8 mV at three sigma over 30 samples at
tt against 42.4 mV, with Vref's sigma at 22.9 mV and the OTA input error's at 2.4 mV.
The OTA's own mismatch bench (mismatch_ota_area, 50 schematic samples at tt, ss_cold and ff_hot)
showed the larger OTA halving its offset (0.575 to 0.29 mV) with every size in the kit's one model
bin and no effect of nf. The loads' gate area put the pole at X at 7.8 kHz, below the loop's
unity-gain frequency, so the loop's margin fell from 59 to 25 deg at tt and it rang for about
600 us after start-up. The spread deck reads Vref and the OTA error at 400 us, and so read the
ringing.
Fix: the pair alone at twice its area (W = 30, 0.37 mV), the loads kept at 400 um2, and the
compensation redone for the fourfold mirror at the same time.

## Recovery fell back to zero current after its first restart
Seen in bg_recover with collapses of 5, 30, 100 and 300 us (3 uA into the OTA output with the
latch released), extracted core, other blocks schematic: the recovery timer restarted the start-up,
the ratio test passed and the latch released, and within about 7 us the loop fell back to zero
current. Only the second timer period held. Short collapses needed two restarts at tt, ss_cold and
ff_cold, and every length did at ss_cold (runs outside the project, the previous layout).
The collapse pulls OUT to the rail, and CZ, the node between the compensation MIMs and RZ, follows it.
During the restart the clamp pulls OUT down in about 10 us, but CZ empties only through RZ (6.8 us
for 1.1 MOhm and 6.2 pF). At the first release at tt CZ was still at 1.02 V against 0.91 V in
regulation, so it pulled OUT up, the driver lost its current and the OTA, starved of tail current
as VAT fell, could not pull OUT back with its 40 nA. At the second release CZ had settled to within
20 mV.
A first fix, an NMOS switch tying CZ to OUT while STB was high, gave one restart everywhere but
dragged CZ down to the clamp's level on power-up as well. The OTA then needed over 60 us to slew
6.2 pF back, and one mismatch sample at ff_cold read 842.4 mV 100 us after the 1 us ramp (limit
840 mV). Tying CZ to X instead, and releasing only after the ratio test had passed for 10 to 15 us
with the clamp still fed, passed every bench, but the design review of that change found two
faults in its own runs. The qualifying node was charged through a PMOS and rested at 0 V, so
with the rail sense's clear at a 0.9 to 1.3 V rail the latch came up released on a dead loop
(Vref 720 to 843 mV 100 us after a 1 us ramp). And letting go at three times the regulated
current, with CZ at X, undershot to 0.57 V after a collapse at ss -40 C, and at a 1.45 V rail one
of eight mismatch samples never held and another needed two restarts.
Fix: CZ stays on OUT while STB is high. Once the ratio test passes, a third of the sink is let go,
so the clamp holds the driver near twice its current and CZ follows OUT there, and the latch sets
only when QB has charged, 5 to 13 us later. QB is charged while the test passes and emptied
through NMOS whenever it fails or LOWRAIL is high. One restart now holds after every collapse
length at the four corners, and the row bandgap_restarts counts the rising edges of STB. At
1.62 V and ss -40 C the lowest Vref after the release is 0.67 to 0.81 V over eight samples. At a
1.45 V rail, below the rail's range, one of those eight samples still never holds, with BGOK and
NRST low (open in doc/design_review.rst).
Still open: over 10 mismatch samples at ff_hot (make review-runs), sample 9 needs two restarts
after the 5 us collapse. Its cause is not found yet, and it stands in signoff/pending.
Also open: at the hot crossings Vref is still high 100 us after a 1 us ramp (870.9 mV at ss_hot,
861.5 mV at ff_res_high, up to 911.8 mV over mismatch), since the loop comes back slowly from the
release near twice its current. Both stand in signoff/pending.

## Trimmed threshold's temperature curve off centre
Seen in the trim bench at tt after the mirror legs and the pair grew: 1537.3, 1548.1 and 1546.1 mV
at -40, 27 and 85 C (extracted core), and Vref peaking near 40 C.
The larger legs and pair moved the OTA's systematic offset and the mirror's drift with
temperature, which added a positive slope that R3/R1 = 9.9 had not been set for.
Fix: R1 is five units of the same 106 um as R3 and R4 (was 102.8 um), which gives R3/R1 = 9.6.
With R1 alone the trimmed threshold read 1543.9, 1549.7 and 1543.4 mV at -40, 27 and 85 C (runs
outside the project on the previous layout). The bow of about 6 mV from 27 C to either end is split
by the trim target, 1553 mV at 27 C.
The longer R1 unit also lowered the reference current by 1.3%, so the untrimmed threshold fell by
about 20 mV and the typical trim code moved from 16 to 21. That left too few codes above it, and
with default codes the 8 V/ms fall of the dips bench asserted NRST 5.39 us after the rail crossed
1.53 V at ss_cold (limit 5 us, extracted core).
Fix: R4's unit is 107.5 um, which restores the level with R3/R1 unchanged. In the final CI run
the trimmed threshold at tt reads 1546.9, 1552.7 and 1546.6 mV at -40, 27 and 85 C (extracted
core), the trim code at tt is 16 again, and dips_midrate_assert reads 1.88 to 2.83 us.

## BGOK high at a 0.35 to 0.7 V rail
Seen in a 100 us ramp at ff_cold, tt and ff_hot (whole monitor, extracted core): BGOK rose to 71 to
100% of the rail between 0.35 and 0.7 V and fell again before the rail reached 0.9 V. On the 1 us
return after a power loss to 0 V it came back at 14% of a 0.35 V rail at ff_cold.
Below the PMOS threshold XMP17 charged D1 far too slowly, so XMP19, with its gate still near ground,
leaked BGOK up to the rail. After a power loss the rail's fall coupled D1 below ground, XMN20 stayed
off, and BGOK kept its charge through the loss.
Fix: a MIM from the rail takes D1 along with it, XMN20 is LVT, a MIM on BGOK keeps its coupling to
the rail under a tenth on a 1 us ramp, and an LVT NMOS from LOWRAIL, which the catch holds up
through a loss, empties BGOK. BGOK now stays under 7.6% of the rail from 0.3 to 0.9 V on the por
bench's ramps at every corner (row bgok_low_on_ramp).

## NRST back at 12.5% after a 0.7 V dip
Seen in the dips bench at ss_cold (schematic) once QB gained its LOWRAIL pull-down: after the 100 ns
fall to 0.70 V, held 5 us, NRST was still 12.5% of the rail from the first 0.9 V crossing of the
return (limit 10%).
The pull-down, an LVT NMOS of W = 1, L = 0.5, loaded LOWRAIL, which only the catch holds up through
such a dip. LOWRAIL sat about 15 mV lower, and the reset gate's LVT pull-down on NRST, driven in
weak inversion by LOWRAIL, emptied NRST too slowly.
Fix: the pull-down is W = 0.42, L = 0.15. The same case reads 0.14% at ss_cold (schematic) and 0.017
to 1.37% over the corners in the final CI run (extracted core).
