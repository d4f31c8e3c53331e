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
PMOS master. Vref now moves 0.6 mV between 1.8 and 1.55 V at tt, 27 C.

## OTA out of headroom at -40 C
Seen at tt, -40 C: Vref dropped 160 mV at a 1.4 V rail.
The pair gates sat at V_BE (0.82 V), so the tail node left too little room under the load diode.
Fix: the OTA and the ratio comparator sense taps at three quarters of R3.

## Start-up overshoot to the rail on a 1 us ramp
Seen at tt: Vref rose to 1.7 V for 20 us after start-up and took 100 us to settle.
The start-up sink kept pulling the driver gate while the mirror gate was still discharging, and the
OTA's load diode sat at VDD with no current, so the OTA could not pull back for tens of
microseconds.
Fix: a diode switched in with the sink holds the driver gate near 1.3 times the nominal current,
and the load diode is biased with 0.1 uA while the start-up runs.

## BGOK rose during the start-up overshoot
Seen at tt on a 1 us ramp: BGOK rose 5 us after the ratio test passed, with Vref 16% high.
Fix: the BGOK delay was lengthened to about 100 us (25 nA into 3.3 pF).

## No operating point at ss, -40 C
Seen in the bg_start bench at ss_cold: ngspice found no operating point even with the rail at 0 V.
The kit's nfet_01v8 model bin at W = 0.42 um, L = 20 um fails at ss and -40 C (a single device
with all terminals at 0 V shows it).
Fix: the keeper uses W = 0.5 um. No nfet_01v8 of W = 0.42 um and L = 20 um is used.
