# nectar-sentry datasheet

nectar-sentry is a trimmed brown-out and power-on-reset monitor for the 1.8 V always-on rail of an
IoT system-on-chip, on SKY130. It is powered from the rail it watches. Its active-low reset NRST is
held low from a 0.9 V rail until the rail has risen past its rising threshold (past its falling
threshold if it stops inside the hysteresis band during start-up), the bandgap is in regulation and
the trim code is valid, and it is asserted again when the rail falls below the falling threshold.
One trim at 27 C sets the falling threshold to 1.55 V within +-20 mV from -40 to 85 C.

The monitor compares a tap of the rail with a bandgap reference. A current-mode sub-1 V bandgap
gives Vref = (R4/R3)(V_BE + (R3/R1) V_T ln 8), near 0.81 V, and a tap of R4 gives VCMP near 0.6 V. A
res_high_po divider scales the rail to the same level, with a 5-bit trim at its bottom and two
hysteresis segments at its top. An nfet_01v8_lvt comparator with a load just short of latching and
a Schmitt buffer give OK, and the reset gate releases NRST only while OK, BGOK and TRIMOK are high.
A rail sense beside this chain needs no reference. It forces NRST low whenever the rail is too low
for the chain to decide, and it restarts BGOK's delay after every power loss.

The trim loader nectar_ctrl is logic beside the monitor. It loads TRIM and HYST from OTP once the
bandgap is valid and then raises TRIMOK.

## Operation

On power-up NRST is held within a millivolt of ground from a 0.9 V rail. The bandgap's start-up forces
current into the reference until its ratio test has passed for 5 to 13 us, and a latch then
releases it for good.
BGOK rises after a delay of up to about 100 us, shorter where the resistors are low, once the
reference is in regulation. NRST is released when the rail has passed the rising threshold, BGOK is
high and TRIMOK is high. A rail that stops inside the hysteresis band while BGOK's delay runs can be
released there, above the falling threshold. A fall to 1.45 V with a 1 us edge asserts NRST within
5 us (brownout_response), and a fall that ends nearer the falling threshold takes longer. A fall
below the bandgap's headroom is caught by the rail sense, which holds NRST low down to 0.9 V.
After a power loss the part starts again with BGOK's delay, as on a first power-up. BGOK is held
low while the rail is below 0.9 V, as NRST is. Every power loss and every fall below the rail
sense's trip arms the start-up again, and a reference that loses its current at a valid rail is
started again after about 50 us, with NRST held low meanwhile. One restart brings it back.

The falling threshold does not depend on HYST. The hysteresis segments are shorted while OK is high
and are placed in the ladder while the part is in reset, so only the rising threshold moves with
HYST.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | the watched rail (0 to 1.98 V) and ground |
| TRIM0..TRIM4 | input, CMOS to VDD | threshold code 0 to 31, default 16; each step raises both thresholds by about 4.5 mV |
| HYST0, HYST1 | input, CMOS to VDD | hysteresis code, default 1 (about 21 mV); 0 about 1.4 mV, 2 about 41 mV, 3 about 61 mV |
| TRIMOK | input, CMOS to VDD | the codes are valid; NRST stays low while it is low; tie it high where no loader is used |
| NRST | output | active-low reset, push-pull to VDD, rated into 1 pF |
| BGOK | output | bandgap in regulation; the deep power-on reset for the loader |

The hysteresis of codes 0, 2 and 3 is computed from the divider's hysteresis segments and the
comparator's trips as the model bench fitted them at tt (model). Only code 1 is a row on the
transistors. The trim step is the mean of the 31 steps of the divider alone at tt, whose falling
threshold runs from 1489.4 mV at code 0 to 1628.6 mV at code 31 (block_divider in
doc/review-runs.md, schematic); the row trim_step holds the largest step of the whole circuit.

## Operating conditions

| Parameter | Range |
|---|---|
| Rail VDD in operation | 1.62 to 1.98 V |
| Rail at which NRST is held low | 0.9 V upward |
| Temperature | -40 to 85 C |
| NRST load | up to 1 pF |
| TRIM, HYST and TRIMOK levels | CMOS from the same rail, driven through up to 1 kOhm |
| Trim loader clock | 50 MHz, from the watched rail |

The logic that drives TRIM, HYST and TRIMOK must run from the watched rail. A code change while
TRIMOK is high moves the threshold at once and can release or assert NRST, so you should change
the codes only while TRIMOK is low.

## Trimming

The production trim takes one untrimmed ramp of the rail at 27 C at the default code 16 and maps the
rail at which NRST falls to a code. You run the procedure on a ramp file with two columns (VDD and
NRST, as ngspice's wrdata or a tester writes them):

```
PYTHONPATH=python python3 -m nectar.trim ramp.csv
```

It predicts the threshold of every code from the divider's segment weights and picks the code
nearest 1553 mV. The threshold bows down by about 6 mV from 27 C to either end of -40 to 85 C, so
the 27 C target sits half of that above 1550 mV and centres the band. A ramp whose default-code
threshold lies more than one step beyond the range of the codes, or a file that can't be read, is
refused. You program the code into OTP, and the loader
sets it on every power-up.

## Trim loader

nectar_ctrl (`rtl/nectar_ctrl.sv`, synthesisable SystemVerilog) runs on a 50 MHz clock under BGOK
alone. BGOK low resets it at once, and its release is synchronised by two flops. NRST never resets
it.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | clock, 50 MHz |
| bgok | input | 1 | the monitor's BGOK, asynchronous reset while low |
| nrst | input | 1 | the monitor's NRST, read for the reset cause |
| otp_valid | input | 1 | the OTP reader's codes are valid |
| otp_trim, otp_hyst | input | 5, 2 | codes from OTP |
| test_en | input | 1 | selects the test codes, for characterisation and blank parts |
| test_trim, test_hyst | input | 5, 2 | codes from the test pins |
| flag_clr | input | 1 | clears por_flag and bor_flag while NRST is high |
| trim, hyst | output | 5, 2 | to TRIM0..TRIM4 and HYST0, HYST1 |
| trimok | output | 1 | to TRIMOK |
| por_flag | output | 1 | set by the BGOK reset |
| bor_flag | output | 1 | set by a fall of NRST after the codes were locked |

After reset the codes are 16 and 1 and TRIMOK is low. otp_valid, test_en, nrst and flag_clr pass
two-flop synchronisers. A request counts once its synchronised level has been high on four
consecutive clocks, so a shorter glitch is ignored. On the request the codes are loaded, from the
test pins if test_en counts, else from OTP. The request must stay high through a wait of 640 clocks
(12.8 us at 50 MHz). The wait stays at 10 us or more for a clock up to 64 MHz, but the layout was
timed at 50 MHz only, so a faster clock needs its own timing run. If it falls during the wait the codes
return to 16 and 1 and the loader waits for a new request. At the end of the wait TRIMOK rises and
the codes are locked until the next BGOK reset. A second otp_valid, test_en toggled and otp_valid
falling are then ignored. There is no timeout, so a part whose OTP never gives otp_valid stays in
reset on the default codes.

TRIMOK rises 646 clocks after otp_valid (two to synchronise, four to qualify, 640 to wait). The OTP
reader must hold otp_trim and otp_hyst stable from before otp_valid rises until TRIMOK rises, and
the test pins must be held the same way while test_en is used. flag_clr must be high for at least
three clocks.

por_flag is set by every BGOK reset. bor_flag is set when the synchronised NRST falls while the
codes are locked, which is a brown-out, since before the lock NRST is held low by TRIMOK itself. Both
are cleared by flag_clr, which acts only while NRST is high, so a cause can't be lost while the SoC
is still in reset.

The loader was taken through the PDK's stock OpenROAD flow on sky130hd (`flow/`, `make flow`). Its
slow corner is the PDK's slowest library (ss, -40 C, 1.28 V), because the loader acts as soon as
BGOK rises, which can be at a 1.3 V rail. Its fast corner is ff, -40 C, 1.95 V, and the rail's own
slow corner (ss, 100 C, 1.60 V) is timed after routing too, all with a 5% derate.

## Characteristics

Every row of the specification and of the project's own is judged by `signoff run` on the two
configurations. The tables give the range over the corners tt (1.8 V, 27 C), ss (ss, 1.62 V,
-40 C, resistors and capacitors high), ff (ff, 1.98 V, 85 C, low) and ff cold (ff, 1.62 V, -40 C,
resistors and capacitors high), with the worst corner. The configuration of the crossings adds ss
and ff cold with resistors and capacitors low. Trimmed
rows use the code that the production trim takes from one untrimmed ramp at 27 C at each process
corner. The source column says whether a figure comes from the model, from the schematic, or from
the whole circuit with the drawn reference (the core) extracted from its layout (capacitance only)
and the other blocks as schematics with junction areas and estimated wire loads.

<!-- results: written by scripts/results_table.py -->
Rows of `signoff/nectar.toml`, `.ci/run` of 2026-12-26 on a clean clone with an empty HOME (CI time 851 s wall, 90 CPU-minutes).

| Row | Limit | Result | Worst at | Source | Status |
|---|---|---|---|---|---|
| function_tt | 1450 to 1650 mV | 1550.5 mV | tt | extracted core, other blocks schematic | met |
| function | 1450 to 1650 mV | 1542.1 to 1550.5 mV | ff cold | extracted core, other blocks schematic | met |
| io_function_tt | 2700 to 3000 mV | none | - | extracted core, other blocks schematic | not measured |
| io_function | 2700 to 3000 mV | none | - | extracted core, other blocks schematic | not measured |
| vth_fall_trimmed | 1530 to 1570 mV | 1544.6 to 1554.7 mV | ss temp=85 | extracted core, other blocks schematic | met |
| hysteresis | 15 to 40 mV | 21.14 to 22 mV | ss temp=85 | extracted core, other blocks schematic | met |
| vth_rise_trimmed | at most 1610 mV | 1565.7 to 1576.6 mV | ff cold temp=27 | extracted core, other blocks schematic | met |
| untrimmed_spread | at most 62 mV | -32.688 to 35.759 mV | tt, 3sigma of 30 samples | extracted core, other blocks schematic | met |
| trim_step | at most 6 mV | 5.295 mV | tt | extracted core, other blocks schematic | met |
| trim_monotonic | at least 1 | 1 | tt | extracted core, other blocks schematic | met |
| nrst_low_on_ramp | at most 10 % | 0.008 to 0.027 % | ff | extracted core, other blocks schematic | met |
| brownout_response | at most 5 us | 3.136 us | ss | extracted core, other blocks schematic | met |
| quiescent_current | at most 8 uA | 3.9036 uA | tt | extracted core, other blocks schematic | met |
| ripple_immunity | at least 90 % | 99.94 to 99.97 % | ss | extracted core, other blocks schematic | met (stretch) |
| untrimmed_spread_tight | at most 38.75 mV | -32.688 to 35.759 mV | tt, 3sigma of 30 samples | extracted core, other blocks schematic | met (stretch) |
| bandgap_stability | at least 45 deg | 66.588 to 74.257 deg | ff | extracted core, other blocks schematic | met |
| bandgap_startup | 760 to 840 mV | 803.3 to 826.96 mV | ss | extracted core, other blocks schematic | met |
| bandgap_startup_mismatch | 760 to 840 mV | 791.07 to 831.67 mV | ff cold sample 11 | extracted core, other blocks schematic | met |
| model_agreement | at most 5 mV | 0.801 to 1.406 mV | ff cold | model, fitted on the extracted core | met |
| logic_bench | at most 0 | 0 | no corner | RTL in Icarus | met |
| logic_setup_slack | at least 0 ns | 0.8912 ns | worst of ss 1.28 V, ss 1.60 V and ff 1.95 V | routed layout of nectar_ctrl | met |
| logic_hold_slack | at least 0 ns | 0.1189 ns | worst of ss 1.28 V, ss 1.60 V and ff 1.95 V | routed layout of nectar_ctrl | met |
| logic_route | at most 0 | 0 | routed block | routed layout of nectar_ctrl | met |
| bandgap_recovery | 760 to 840 mV | 803.24 to 807.82 mV | tt | extracted core, other blocks schematic | met |
| bandgap_recovery_reset | at most 10 % | 3.2654e-06 to 0.014787 % | ff | extracted core, other blocks schematic | met |
| bandgap_restarts | exactly 1 | 1 | tt | extracted core, other blocks schematic | met |
| bgok_low_on_ramp | at most 10 % | 3.554 to 7.572 % | ff | extracted core, other blocks schematic | met |
| dips_nrst_low | at most 10 % | 0.0016168 to 0.01032 % | ff | extracted core, other blocks schematic | met |
| dips_assert | at most 5 us | 2.1538 to 2.7669 us | ss | extracted core, other blocks schematic | met |
| dips_midrate_nrst_low | at most 10 % | 0.0010202 to 0.010794 % | ff | extracted core, other blocks schematic | met |
| dips_midrate_assert | at most 5 us | 1.8802 to 2.8256 us | ff | extracted core, other blocks schematic | met |
| dips_deep_return | at most 10 % | 0.017144 to 1.367 % | ss | extracted core, other blocks schematic | met |
| rail_sense_trip | 1.15 to 1.5 V | 1.251 to 1.451 V | ss | schematic block | met |
| rail_sense_trip_mismatch | 1.15 to 1.5 V | 1.327 to 1.379 V | tt sample 1 | schematic block | met |
| rail_sense_trip_mismatch_cold | 1.15 to 1.5 V | 1.403 to 1.4541 V | ff cold sample 1 | schematic block | met |
| rail_sense_trip_sigma_cold | at most 0.017 V | 0.011574 V | ff cold, sigma of 30 samples | schematic block | met |
| trimmed_fall_mismatch | 1530 to 1570 mV | 1541.3 to 1555 mV | tt temp=85 sample 17 | extracted core, other blocks schematic | met |
| trimmed_fall_spread | 1530 to 1570 mV | 1538.1 to 1557.1 mV | tt temp=-40, 3sigma of 20 samples | extracted core, other blocks schematic | met |
| trimmed_hysteresis_mismatch | 15 to 40 mV | 21.24 to 22.65 mV | tt temp=85 sample 11 | extracted core, other blocks schematic | met |
| trimmed_rise_mismatch | at most 1610 mV | 1562.7 to 1576.5 mV | tt temp=27 sample 9 | extracted core, other blocks schematic | met |
| model_trim_yield | at least 99 % | 100 % | tt | model, fitted on the extracted core | met |
| cosim_nrst_low | at most 10 % | 0.00047154 to 0.015527 % | ff | extracted core, other blocks schematic, loader RTL in Icarus | met |
| cosim_release | 0 to 5 us | 0.0042 to 0.0094 us | ff | extracted core, other blocks schematic, loader RTL in Icarus | met |
| cosim_single_release | exactly 1 | 1 | tt | extracted core, other blocks schematic, loader RTL in Icarus | met |
| cosim_trimok_wait | at least 10.24 us | 12.918 to 13.098 us | tt | extracted core, other blocks schematic, loader RTL in Icarus | met |

Rows of `signoff/nectar_bandgap_core.toml`, `.ci/run` of 2026-12-26 on a clean clone with an empty HOME (CI time 851 s wall, 90 CPU-minutes).

| Row | Limit | Result | Worst at | Source | Status |
|---|---|---|---|---|---|
| bandgap_core_startup | 760 to 840 mV | 803.3 to 826.96 mV | ss | extracted core | met |

Rows of `signoff/nectar_crossings.toml`, `.ci/run` of 2026-12-26 on a clean clone with an empty HOME (CI time 851 s wall, 90 CPU-minutes).

| Row | Limit | Result | Worst at | Source | Status |
|---|---|---|---|---|---|
| bandgap_stability_crossings | at least 45 deg | 55.268 to 68.477 deg | ss, passives low sample 11 | extracted core, other blocks schematic | met |
<!-- results end -->

## Curves

The falling threshold after a trim at 27 C, from -40 to 85 C at each corner. The lines are the
nominal part, and the bands hold every one of the model's parts that trimmed in range.

![Trimmed threshold over temperature](curve_threshold_temperature.png)

The falling threshold of every trim code at tt, at -40, 27 and 85 C.

![Trim-code sweep](curve_trim_sweep.png)

The largest error of each trimmed part from -40 to 85 C. A part is good below 20 mV.

![Trim yield](curve_trim_yield.png)

NRST against the rail on a 100 us and a 1 us power-up ramp, and on a 1 us dip to 1.0 V held for
20 us, at tt with the default codes.

![NRST on ramps and a dip](curve_nrst.png)

Vref at a 1.55 V rail over temperature at each corner, and over the rail at tt.

![Vref over temperature](curve_vref_temperature.png)

![Vref over the rail](curve_vref_supply.png)

The drawn reference, 420.7 by 170.7 um (71,777 um2): the mirror row along the top, R3, R4, the pnp
array in its dummy ring and R1 below it, the OTA at the right, and the MIMs, the driver and the
RD and RZ band under the OTA.

![Bandgap core layout](nectar_bandgap_core.png)

## Model

`model/nectar.va` is a Verilog-A model of the monitor, continuous in time and without events, which
OpenVAF compiles for ngspice:

```
openvaf model/nectar.va -o nectar.osdi
```

Its instance takes the ports of nectar_top in the same order (vdd, vss, trim0..trim4, hyst0, hyst1,
trimok, nrst, bgok) and holds the equations of each block. The reference is
VCMP = (R4b/R3) V_BE(T) + (R4b/R1) V_T ln 8, with V_BE(T) from V_G0, its value at 27 C and eta. The
divider's lower arm over its upper arm is a base plus one weight for each trim bit that is clear,
and each set hysteresis bit adds a segment to the upper arm while OK is low. The comparator trips
at VCMP plus a falling or a rising offset, chosen by its own output, which is held on an internal
node. BGOK rises after a delay while the rail is above its regulation level, and NRST is released
only with OK, BGOK, TRIMOK and the rail above the rail sense's trip.

The model bench (`benches/model.py`) fits every parameter at each corner from block runs on the
transistors, with the extracted core: the reference and the comparator at six temperatures, the
divider at every code. It then runs the model and the whole circuit on the same ramp at the same
codes, which gives the row model_agreement. The fitted parameters of each corner are in
`doc/model-records.json`. Each part of the model's records draws its block offsets from the sigmas
of the block mismatch runs (`doc/mismatch-runs.md`), and `doc/model-records.md` holds the
trim-code sweeps, the trimmed curves and the trim yield of 10,000 parts a corner.

## What is not met

<!-- open: written by scripts/results_table.py -->
These items of `signoff/pending` are open:

- `nectar:spec:io_function_tt`: not built yet: the 3.3 V I/O channel (nectar_iodiv, its comparator and the VDDIO output stage) and its io_func bench do not exist, so the row has no figure
- `nectar:spec:io_function`: not built yet: as io_function_tt, at every corner
- `nectar_divider`: not built yet: the drawn divider (layout/nectar_divider.tcl) and its configuration signoff/nectar_divider.toml, which includes the locked nectar_divider.limits.toml
- `divider_trim_step`: not built yet: the locked row of the drawn divider (largest trim step at every corner, extracted divider) has no configuration to run in
- `nectar_comp`: not built yet: the drawn comparator (layout/nectar_comp.tcl) and its configuration signoff/nectar_comp.toml, which includes the locked nectar_comp.limits.toml
- `comp_decision`: not built yet: the locked row of the drawn comparator (decision at 20 mV overdrive at every corner, extracted comparator) has no configuration to run in
- `reference_area`: not built yet: the compact reference (mirror in two or four rows, pair and loads in two cross-coupled rows, RD/RZ folded beside the resistor array, the MIMs over the arrays) is drawn with the monitor's other blocks; the drawn reference is 420.7 by 170.7 um, 71,777 um2 (figure nectar_bandgap_core.area_um2 of signoff/nectar_bandgap_core.toml), against 100,000 um2 for the whole drawn monitor
- `bandgap_restarts_mismatch`: not met over mismatch: bg_recover over 10 fixed-seed samples at ff_hot (make review-runs of 2026-12-26, doc/review-runs.md) reads restarts 1 to 2; sample 9 needs two restarts after the 5 us collapse, while every sample holds after one at tt, ss_cold, ff_cold and the four crossings, and the row bandgap_restarts is met at every corner without mismatch; the cause is not found yet
- `bandgap_startup_crossings`: not met at the hot crossings: bg_start 100 us after a 1 us ramp reads 870.9 mV at ss_hot and 861.5 mV at ff_res_high nominal, and up to 892.5 and 911.8 mV over 30 mismatch samples (845.5 mV at ss_cold), against 760 to 840 mV (make review-runs of 2026-12-26, doc/review-runs.md); the 100 us ramp settles (820.5 and 814.0 mV); the loop is still coming back from the release at about twice its current, which the qualified release of the recovery repair brought in; the sign-off corners meet bandgap_startup and bandgap_startup_mismatch
<!-- open end -->
