Design review
=============

The plan was reviewed before any design work, and a second set of cases was raised later
by reading the plan and the specification. This page keeps each finding that held, its
severity, what was done about it and the test or run that covers it now. Figures come from
the schematic netlists. The bench runs named here are in ``signoff/nectar.toml``, and the
corner runs of ``make review-runs`` are recorded in ``doc/review-runs.md``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - A 5T OTA driving the PMOS mirror gate cannot reach VDD - V_SG at ss, -40 C, so the
       reference sags below about 1.65 V.
     - Serious
     - The OTA drives a PMOS stage that feeds an NMOS mirror into the diode-connected PMOS
       master. The OTA senses taps at three quarters of V_BE to lower its tail node.
       The reference holds within 1% down to 1.32 V at ss_cold, 1.24 V at tt and 1.17 V
       at ff_hot.
     - ``bg_supply`` at the three corners (lowest rail with Vref within 1% and 1 mV).
   * - R2
     - PMOS diode loads leave the comparator pair in triode below about 1.5 V at ss,
       -40 C.
     - Serious
     - The comparator compares at 0.6 V (a tap of R4) with wide loads. A 5 mV overdrive
       still resolves within 5 us at a 1.22 V rail at ss_cold.
     - ``block_comp`` at the three corners.
   * - R3
     - A crude BGOK trip lands above the threshold at ss, -40 C and below the bandgap's
       minimum supply at ff, 85 C.
     - Serious
     - BGOK is the AND of the ratio test, the driver-limit sense and the rail sense's RAILOK
       (a headroom replica of the PMOS master, which replaced the first cut's replica of the
       driver path), then a delay of about 100 us run by an always-on bias. It falls 0.02 to
       0.11 V of rail before Vref moves by 1%, and NRST stays below 10% of VDD below 1.45 V
       on a 0.4 V/ms triangle from 1.0 to 1.98 to 0.9 V at every corner. The triangle is
       faster than the 10 ms one of the review.
     - ``bg_supply`` at the three corners (BGOK rise and fall beside the 1% point, NRST
       below 1.45 V on the rise and fall).
   * - R4
     - The OTA offset was under-budgeted, with a gain of 7.8 to Vref, not 5.
     - Serious
     - Pair at 300 um2 each, loads at 400 um2. The OTA input error is 0.57 mV sigma at the
       taps. The mirror legs, moved to L = 20 um after the first mismatch run gave a 2.1%
       sigma of the threshold, share the largest terms with the OTA. The untrimmed threshold
       less 1550 mV spans -45.8 to 47.8 mV at mean minus and plus three sigma, against 62 mV.
       The error budget gives 56.2 mV from the block sigmas, and doc/error-budget.md says why
       the two differ.
     - ``spread`` (30 samples at tt, prints the OTA input error); ``make budget``.
   * - R5
     - Transmission gates at a 0.8 V tap conduct only in subthreshold at ss, -40 C.
     - Serious
     - Binary trim segments at the bottom of the ladder on NMOS switches. With the ladder at
       4.5 MOhm the tap time constant is 1.0 us at 1.62 V and 1.15 us at 1.45 V at ss_cold,
       and the brown-out response is 2.30 us against 5 us.
     - ``step`` at ss_cold, ``block_divider`` at the three corners.
   * - R6
     - Start-up released at a fixed VA level fails, because the resistor-only state spans
       0.37 to 0.68 V.
     - Serious
     - Start-up releases on the ratio test (see case 1 below). With the OTA offset at
       +-2 mV and a mirror leg at +-1%, every part starts on both ramps, with Vref from
       776 to 845 mV.
     - ``bg_start`` at the three corners; ``review_start`` at ss_cold and ff_hot.
   * - R7
     - The first release can come before the trim code is loaded.
     - Serious
     - NRST = OK . BGOK . TRIMOK in the reset gate. With TRIMOK held low NRST stays below
       0.01% of VDD. The logic that drives TRIMOK is not built.
     - ``por`` (prints ``trimok_low_pct``). The Icarus cases are on the pending list with
       nectar_ctrl.
   * - R8
     - With equal taps the steps run 4.5 to 5.5 mV and the range is short.
     - Serious only with R4 unfixed
     - Steps of 3.7 to 5.4 mV, monotonic, over a range of 1483 to 1623 mV at tt. Switch
       on-resistance is under a hundredth of the unit segment.
     - ``steps`` at tt. The model's trim-yield run is on the pending list with the model.
   * - R9
     - Bottom hysteresis segments moved the falling threshold with HYST.
     - Minor
     - Hysteresis segments at the top, shorted while OK is high. The falling threshold
       moves 0.1 mV between HYST = 0, 1 and 3 at tt.
     - ``review_hysteresis`` at tt.
   * - R10
     - CPU time of the sign-off run.
     - Note
     - One whole-circuit slow ramp takes 3 to 7 s. The whole CI run, both configurations
       included, takes about 3 minutes on 8 cores.
     - ``.ci/run`` prints each run's time and the CI time.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - Start-up released at 50% of nominal current leaves both OTA inputs in the
       resistor-only range at -40 C, where only mismatch steers the loop.
     - Serious
     - Already handled. Start-up and BGOK release only when the replica of the branch
       current exceeds 1.25 V_BE/R3, which means the pnps carry at least a fifth of the
       branch current. The resistor-only state gives exactly 1.0. The release comes at
       81% of the regulated current at ss_cold (-40 C), 67% at tt and 55% at ff_hot
       (85 C).
     - ``review_release`` at the three corners; ``review_start`` at ss_cold and ff_hot.
   * - 2
     - A 90% replica test passes with the pnps off, since all current then flows in R3.
     - Serious
     - Already handled by the same 1.25 ratio. BGOK also needs the driver-limit sense
       (the master delivers at least half of what the driver asks) and the headroom
       replica, then the delay.
     - ``review_release`` (the ratio test fails at zero current and in the resistor-only
       state), ``bg_supply``.
   * - 3
     - On a slow rail ramp the OTP timeout expires first and the part runs untrimmed.
     - Serious
     - Not built. The rule is on the pending list with nectar_ctrl: no timeout, TRIMOK
       low until otp_valid, test_en for blank parts, clk and the OTP reader under BGOK.
     - Pending (nectar_ctrl).
   * - 4
     - TRIMOK rises before the comparator has answered the new code.
     - Serious
     - Not built. The rule is on the pending list with nectar_ctrl: TRIMOK no sooner than
       512 clocks after the load.
     - Pending (nectar_ctrl).
   * - 5
     - A 9 MOhm pull-up alone leaves the NRST pull-down off for a microsecond on a 1 us
       rail ramp.
     - Serious
     - Fixed. The reset gate is a full NAND with PMOS pull-ups beside the resistor, and a
       0.8 pF MIM bootstrap to VDD holds the pull-down gate up on a fast ramp. NRST stays
       below 0.04% of VDD on 1 us and 100 us ramps at every corner.
     - ``por`` (prints ``fast_pct`` and ``slow_pct``), ``block_rstgate``.

Review of the first cut
-----------------------

The first cut was reviewed by reading its netlists and benches and by whole-circuit runs on its
schematic netlists, for cases that no locked row runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - S1
     - A 1 us fall to 1.0 V held 20 us leaves NRST released: for the whole dip at ss_cold,
       for about 4 us at tt and 1.5 us at ff_hot. The "ok" nodes keep their last state once
       no PMOS conducts, because their pull-downs run on the bandgap's own currents.
     - Serious
     - Fixed at the cause with a new block, nectar_railsense (reviewed below). A headroom
       replica on the always-on bias drives LOWRAIL, which cuts the NRST pull-up and turns on
       an LVT pull-down through NMOS paths only. NRST now stays below 0.011% of the rail from
       5 us after the fall on 1 us dips to 1.40, 1.20, 1.00 and 0.90 V, held 5 to 100 us, and
       is asserted within 2.6 us at tt, ss_cold and ff_hot.
     - ``dips`` rows dips_nrst_low and dips_assert at every corner; ``block_railsense``.
   * - S1b
     - Found while building the dips bench: on a fall to 1.0 V in 100 us (8 V/ms) Vref sagged
       by 3%, so NRST was asserted only 6 to 8 us after the rail passed 1.53 V.
     - Serious
     - The 40 nA OTA saw 0.18 pF more to ground on its output than on its diode node, which
       a falling rail turns into 2.3 mV of input error. A 0.18 pF MIM on the diode node
       balances the two. The same fall now asserts NRST 0.7 to 1.5 us after 1.53 V.
     - ``dips`` rows dips_midrate_nrst_low and dips_midrate_assert at every corner.
   * - S2
     - After a power loss (0 V for 50 us, or 0.5 V for 20 us, 1 us edges) NRST reached 27% of
       the rail at 0.9 V, or followed the rail to 1.16 V. The BGOK delay capacitor kept its
       charge across the loss, so BGOK came back high at once.
     - Serious
     - The delay capacitor now sits on VSS and is reset through NMOS by NOTOK and by LOWRAIL.
       The rail sense catches a fast loss with a charge held on a capacitor (VF), which keeps
       LOWRAIL and the delay reset working on a rail too low for any other stage. NRST stays
       below 0.04% of the rail from 0.9 V on the return, and BGOK's delay restarts (NRST is
       released 70 to 128 us after the return).
     - ``por`` (figures lost_pct, dip_pct, lost_release_us, dip_release_us; nrst_max_pct
       covers both) at every corner.
   * - S3
     - With mismatch the trimmed falling threshold reached 1529.1 mV at -40 C. The curve
       peaked near 60 C.
     - Serious
     - R3/R1 lowered to 9.9 and R4 raised to keep Vref, which puts the peak near 22 C. The
       trimmed threshold without mismatch spans 1540.1 to 1552.0 mV over the corners and
       temperatures (extracted core), and 20 samples at tt span 1536.4 to 1552.3 mV.
     - ``trim`` rows, and the sampled row trimmed_fall_mismatch.
   * - S4
     - With mismatch the hysteresis reached 50.9 mV. The comparator's own hysteresis came
       from a cross pair 24% wider than the diodes and spread from 0.9 to 11.5 mV.
     - Serious
     - The cross pair is now 10% narrower than the diodes (W = 9 and 10, L = 2), so the load
       stays short of latching. Its input hysteresis is 0.56 mV with 0.14 mV sigma (16-sample
       block run outside the project, schematic, not kept), and the divider sets the total: 20.4 to 22.0 mV over 20 samples and three
       temperatures at tt, and 20.6 to 21.3 mV at the three corners.
     - Sampled rows trimmed_hysteresis_mismatch and trimmed_rise_mismatch.
   * - S5
     - Bench figures hid misses: bg_start printed the lower ramp only, the por window stopped
       at 1.53 V, iq did not fail with NRST low, and the fault patch no longer applied.
     - Moderate
     - bg_start prints both ramps under vref_mv; por reads the part's own rising threshold
       from a trimmed slow ramp and runs to it; iq gives no figure unless NRST is released.
       The fault patch was remade, then moved to the drawn core's configuration, where LVS
       catches it, since the schematic of a drawn block is no longer simulated. A new
       circuit fault (the start-up sink switched by RUN in place of STB) breaks the start-up
       row.
     - The rows themselves; the [[fault]] entries of both configurations.
   * - S6
     - 4.97 uA at tt against a budget near 4 uA.
     - Minor
     - The start-up replica leg runs at a quarter of the branch current, the comparator on
       two IBN copies in place of four, the divider at 4.5 MOhm, and the HOK replica is gone
       (the rail sense replaces it). The current is 3.96 uA.
     - ``iq`` at tt.

Review of the rail sense
------------------------

The rail sense was reviewed before it was built, from the specification, the plan and the
proposed change with a prototype subcircuit, by simulating the block alone at seven corners and
over mismatch.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - RS1
     - Single compare and replica sinks of unequal width (W = 0.42 and 0.56, L = 4) gave an
       effective ratio near 0.9 in place of 0.75. Over 500 seeds at tt 4.2% of parts tripped
       above 1.53 V and 0.6% never left reset at 1.98 V.
     - Serious
     - Sinks built from unit devices (W = 0.7, L = 20), four against three. In 40-seed block
       runs outside the project (not kept) the trip had 17 mV sigma at tt and 22 mV at
       ff -40 C. The project's 30-sample row at tt spans 1.275 to 1.347 V, and every sample
       releases.
     - Rows rail_sense_trip (every corner) and rail_sense_trip_mismatch (30 samples at tt).
   * - RS2
     - On a fast return of the rail WB and GR lag by about a microsecond, the compare leg
       opens, and LOWRAIL stays low up to 1.1 to 1.4 V.
     - Serious
     - The proposed capacitor from VDD to LOWRAIL was not used, since it breaks the fall case.
       A fast loss is caught on the way down instead: the charge held on VF drives LOWRAIL and
       holds RAILOK low through CATCH, so the BGOK delay is reset during the loss and NRST is
       held by the reset gate's bootstrapped pull-down on the return.
     - ``por`` power-loss cases at every corner; crossings in doc/review-runs.md.
   * - RS3
     - The output inverter (PMOS W = 2, L = 1) lifted LOWRAIL at only 0.2 V/us at ss -40 C on a
       0.9 V rail.
     - Moderate
     - PMOS W = 8, L = 0.5 and NMOS W = 0.42, L = 2.
     - ``dips`` at ss_cold (0.90 V cases asserted within 2.6 us).
   * - RS4
     - The trip sits below the bandgap's 1% point at ss 85 C and spans more over temperature
       than the bandgap's limit does.
     - Moderate
     - The replica now runs at the master's current density. The trip still spans 1.16 to
       1.46 V over the seven corners against 1.17 to 1.38 V for the bandgap, and sits about
       10 mV below it at ss 85 C, where the comparator still decides (crossing runs).
     - ``block_railsense`` and ``dips`` at the crossings, doc/review-runs.md.
   * - RS5
     - With the delay capacitor on VSS nothing discharges it while the rail is at 0 V, and
       BGOK follows the rail up to 0.7 to 0.9 V on a return.
     - Moderate
     - The power-loss catch resets the delay during the loss; the proposed resistor to VDD
       was not used, because it would set the delay itself and leak while reset holds DLY low.
     - ``por`` (lost_release_us and dip_release_us show the restarted delay).
   * - RS6
     - The prototype's parameter defaults did not match the swept values.
     - Minor
     - The cell has no parameters.
     - None needed.

Review of the trim loader
-------------------------

nectar_ctrl was reviewed before its testbench was written, from the specification, the plan and
a page that fixed its ports and behaviour, by working sequences clock by clock in Icarus runs of
a sketch of that page. The block was then revised, and every failing case below is a check of
``tb/nectar_ctrl_tb.sv`` (row logic_bench).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - L1
     - One 4-clock filter on the OR of otp_valid and test_en loaded the codes six clocks after
       the request rose. A 5-clock otp_valid pulse, or test_en for 2 clocks followed by
       otp_valid for 2, loaded the OTP bus after otp_valid had fallen (code 0 from a reader
       that drives its code only while valid), and TRIMOK rose on it.
     - Serious
     - Each source is filtered on its own and must stay high through the whole wait. If it
       falls, TRIM and HYST return to 16 and 1 and the block waits for a new request.
     - Checks otp_pulse, relay and otp_drop.
   * - L2
     - A 5-clock test_en pulse while the part waited for a late otp_valid locked the test codes
       until the next BGOK reset.
     - Moderate
     - Covered by the fix of L1: test_en must stay high through its wait.
     - Checks test_pulse, test_release and test_release_otp_high.
   * - L3
     - flag_clr high at the BGOK release cleared por_flag before NRST rose, and flag_clr held
       through a brown-out cleared bor_flag 40 ns or more after NRST fell.
     - Moderate
     - flag_clr acts only while the synchronised NRST is high.
     - Checks release_clear and held_clear at lags of 0, 20, 40 and 80 ns.
   * - L4
     - A 5 ns BGOK drop after the lock, with NRST asserted 60 ns or more later, set bor_flag as
       well as por_flag.
     - Minor
     - bor_flag is set only in LOCKED, because an NRST fall before TRIMOK is TRIMOK's own.
     - Checks bgok_runt at NRST delays of 60 to 140 ns.
   * - L5
     - No check times the block at the rail where it works: BGOK can rise from about 1.25 V,
       below the slow Liberty corner's 1.60 V.
     - Moderate
     - The flow's slow corner is the kit's slowest library (ss, -40 C, 1.28 V), so the flow
       repairs setup and hold there. Timed there first, with the rail's slow corner in the
       flow, the routed block had 1.13 ns of setup slack but -0.26 ns of hold slack (a
       ``signoff sim`` run of ctrl_flow outside CI). The
       rail's own slow corner (ss, 100 C, 1.60 V) is timed after routing as well.
     - ctrl_flow (rows logic_setup_slack and logic_hold_slack, worst of the three corners).
   * - L6
     - 512 clocks give 10.24 us only at exactly 50 MHz, a 2.4% margin on a clock whose
       tolerance nothing states.
     - Minor
     - The wait is 640 clocks, at least 10 us for a clock up to 64 MHz.
     - Every trimok_wait check (640 clocks after the load).
   * - L7
     - A reset test can pass or stay unknown for the wrong reason: bgok starting at 0 gives no
       edge, bgok left unknown with the clock running releases the synchroniser, and undriven
       inputs hide unknowns.
     - Minor
     - The testbench drives every input from time 0, takes bgok low by a procedural
       assignment, and checks every output during reset before any clock edge, after edges in
       reset, with the clock stopped and after the release.
     - The reset checks of ``tb/nectar_ctrl_tb.sv``.

Third review
------------

Held on the signed-off monitor and on the plan's next two steps (the drawn reference and
precision path, and the 3.3 V channel), by reading the layout script, the extracted core, the
model, the loader and the datasheet, and by whole-circuit runs at the crossings. The rows named
below are in ``signoff/nectar.toml`` unless another configuration is named, and every figure
comes from the whole circuit with the drawn reference extracted and the other blocks as
schematics, unless it says otherwise. Findings that the next steps of the plan fix are listed as
open, with the test or run that will cover them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - T1
     - The OTA pair's TAIL row missed one finger of MN7 and VAT's metal 3 crossed it, so
       VAT-TAIL coupled 4.12 fF against 2.59 fF for VBT-TAIL: an offset that no mismatch run
       shows, on the largest term of the spread.
     - Moderate
     - The pair is drawn like the loads (dummy, A, A, B, B, B, B, A, A, dummy), with the X,
       TAIL and OUT rows and both gate rows over every finger and the inputs brought in
       outside the ring. VAT-TAIL and VBT-TAIL are now 9.56 fF each.
     - ``make core-caps`` (doc/core-capacitance.md); untrimmed_spread and the trimmed rows.
   * - T2
     - The load rows covered the A and B fingers unequally, with gate risers on the A fingers
       only.
     - Moderate
     - The X, VDD and OUT rows run over every strip, and every gate has its own riser.
     - As T1.
   * - T3
     - X carried 77.2 fF and OUT 11.0 fF, because both pair dummies hung on X, and CBAL had been
       sized on the schematic.
     - Moderate
     - The pair's dummies sit on TAIL strips, and X now carries 35.2 fF to VSS against
       16.7 fF on OUT. CBAL was resized on the extraction to 12 um square (was 9.5), which holds
       Vref within 6 mV on an 8 V/ms fall at every corner.
     - dips_midrate_nrst_low and dips_midrate_assert at every corner; doc/core-capacitance.md.
   * - T4
     - The PMOS mirror (38% of the untrimmed variance), the driver and the MIMs were
       schematics, while every row was labelled extracted.
     - Serious
     - nectar_bandgap_core holds the whole reference: the mirror as one common-centroid row of
       equal W = L = 20 units with end dummies, the driver, the precharge pair and every MIM.
       The parent only adds the wire loads between blocks. DRC has no error, LVS matches.
     - ``signoff/nectar_bandgap_core.toml`` (DRC, LVS, bandgap_core_startup); every row of
       ``signoff/nectar.toml`` on the new extraction.
   * - T5
     - Pitches and offsets were bare numbers in the layout script, and its unit counts were
       typed apart from the netlist writer's.
     - Minor
     - Every value copied from the kit's generators is named once at the top of the script.
       The script and the netlist writer read the resistor units from one table,
       ``cells/nectar_bandgap_core.units``, and the script stops if the table breaks what the
       drawing assumes.
     - Reading; ``tests/test_core_netlist.py``.
   * - T6
     - The model's BGOK falls about 70 mV above its fitted level.
     - Serious
     - Open: the model's repair is the next step.
     - A test of the model's BGOK fall; ``make model-records``.
   * - T7
     - The model's trimmed spread lacks each part's own drift at -40 and 85 C.
     - Serious
     - Open, as T6.
     - The model-to-transistor sigma ratio as a figure; model_trim_yield.
   * - T8
     - Documents disagree on the trim step and the hysteresis values, and some figures name no
       run.
     - Moderate
     - Open, with the datasheet's repair in the next step.
     - Reading.
   * - T9
     - No power-up sequence for a user whose OTP reader or clock is held in reset by NRST.
     - Moderate
     - Open, as T8.
     - Reading; the loader bench's late otp_valid case.
   * - T10
     - HYST codes 0, 2 and 3 break the hysteresis or rising-threshold rows.
     - Serious
     - Open: the segments are re-spaced in the next step.
     - A row for each code at every corner and over mismatch.
   * - T11
     - A 100 ns fall from 1.62 V to 0.7 V, held 5 us, left NRST at the rail through the dip and
       at 74 to 77% of VDD on the return at ss_cold and at ff, -40 C.
     - Moderate
     - The catch PMOS needed about 0.9 V of V_SG at -40 C. At L = 0.2 (was 0.5) it lifts
       LOWRAIL from a 0.7 V rail, and NRST is at 0.018 to 0.049% of VDD after the return.
     - dips_deep_return at every corner.
   * - T12
     - The rail sense's trip over 200 samples at ff, -40 C, 1.62 V: mean 1.444 V, sigma 23 mV,
       so 1.53 V was only 3.8 sigma above the mean.
     - Moderate
     - Each replica and compare PMOS and every sink unit has its own source resistor, and RR is
       shorter. The trip's sigma is 11 to 12 mV at every corner from -40 to 85 C (100 to 200
       schematic samples each), the highest mean (1.451 V, ss_cold at -40 C) is 6.8 sigma under
       1.53 V, and the trip sits 52 to 135 mV above the bandgap's 1% point.
     - rail_sense_trip_mismatch_cold and rail_sense_trip_sigma_cold (30 samples at ff_cold);
       the mismatch runs in doc/review-runs.md.
   * - T13
     - The poly's sidewall capacitance is in no view, and it slows every RC that sets a row.
     - Moderate
     - Open: the recorded runs with the sidewall term are the next step. The divider's tap now
       has a speed-up MIM, and VREF a filter MIM (see the findings of the new review below and
       doc/failures.md), which leave the rows that an RC sets with more margin than before.
     - Recorded runs of brownout_response, the dips rows, nrst_low_on_ramp, bandgap_stability
       and bandgap_startup with the sidewall term.
   * - T14
     - The spread over 60 seeds was 58.5 mV at three sigma against the 62 mV limit.
     - Moderate
     - The cause of the third attempt's rise was found (the larger loads brought the pole at X
       below the loop's unity-gain frequency, and the spread deck read the ringing), so the
       fourth attempt doubles the pair and quadruples the mirror legs. The 30-sample figure is
       35.8 mV (mean plus three sigma, extracted core), under the 38.75 mV stretch limit, so
       untrimmed_spread_tight is met and left signoff/pending.
     - untrimmed_spread and untrimmed_spread_tight; the 60-sample run in doc/review-runs.md.
   * - T15
     - Over 100 samples at ff, -40 C, 1.62 V, 29 samples stayed at part of their current, some
       with BGOK low for good. Nominal, the loop bench found the same partial state.
     - Serious
     - A release latch: the ratio test sets it and only LOWRAIL clears it, so the start-up is
       either on or off above the rail sense's trip. The forcing clears the test at every corner
       and sample (stronger sink, a clamp of six drivers, a driver mirror of 1 and 25 um2).
     - bandgap_startup_mismatch (30 samples at ff_cold); bg_start and bg_supply over 30
       samples at every corner and crossing in doc/review-runs.md.
   * - U1 to U4
     - The 3.3 V channel's hold-up, its sequencing and its fast falls, and the divider's short
       segments.
     - Serious and moderate
     - Open: the 3.3 V channel and the drawn divider are later steps.
     - The channel's rows; the drawn divider's rows.
   * - U5
     - The fourfold mirror brings the PG pole near the unity-gain frequency.
     - Moderate
     - The margin fell to 39.6 to 44.0 deg (schematic). A 1.1 MOhm resistor in series with the
       5 pF compensation puts a zero near the unity-gain frequency, and the margin is 59.1 to
       66.2 deg on the extracted core. The start-up was checked again over mismatch.
     - bandgap_stability; bandgap_startup and bandgap_startup_mismatch.

Review of the start-up latch and the drawn reference
----------------------------------------------------

The change that answers T4, T14, T15 and U5 (the release latch, the fourfold mirror legs, the
doubled pair, the compensation zero and the loop bench's new operating point) was reviewed
before its layout was final, from the specification, the plan and the change alone, by
schematic runs of concrete cases at the corners and crossings. The fixes below were made after
it, and their figures come from the extracted reference unless marked.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - V1
     - bg_loop at ss with resistors and capacitors low, -40 C, 1.62 V: 43.9 deg nominal, and 19
       of 30 mismatch samples under 45 deg (worst 35.9 deg, gain margin 5.6 dB). The unity-gain
       frequency rises to 21 to 27 kHz there, while the zero of 5 pF and 1.1 MOhm sits near
       29 kHz.
     - Serious
     - The compensation is 6.2 pF (four 30 by 26 um MIMs) with the same resistor. Over 30
       samples the margin is 56.0 to 62.6 deg at that crossing and 60.0 to 66.7 deg at ff,
       -40 C, 1.62 V with passives low, and 66.9 to 74.5 deg nominal at the sign-off corners.
     - bandgap_stability_crossings in ``signoff/nectar_crossings.toml`` (30 samples at both
       crossings); bandgap_stability.
   * - V2
     - brownout_response read 5.05 us at ss_cold (schematic), and the 1 us falls of the dips
       bench asserted 1.3 to 1.4 us later than before. The resistor let the driver gate lag the
       rail, so Vref sagged by 4 to 7% on the edge.
     - Serious
     - A feed-forward MIM ties the driver gate to the rail at the edge, a MIM across the
       divider's upper arm lets the tap follow the step, and a 1.8 pF MIM holds VREF against
       the leg's junctions (see doc/failures.md). The step asserts in 3.1 us at ss_cold.
     - brownout_response; dips_assert and dips_midrate_assert at every corner.
   * - V3
     - Once released the latch had no way back: with the compensation resistor bypassed the
       loop collapsed after the release at ss_cold and at the low-passives crossing and stayed
       dead, with BGOK and NRST low, until a power loss. As built no collapse was found.
     - Moderate
     - A recovery timer: a few nA of the delay bias charge TMR while the ratio test fails, and
       after about 50 us TMR clears the latch. A collapse forced after the release (3 uA into
       the OTA output for 30 us) now restarts at every corner, with NRST at most 0.45% of the
       rail while the loop is down.
     - bandgap_recovery and bandgap_recovery_reset (bench bg_recover) at every corner;
       bandgap_startup and bandgap_startup_mismatch, in which the timer idles.
   * - V4
     - The planted start-up fault no longer applied to the new cell, so the fault check would
       fail.
     - Moderate
     - Remade on the latch: the sink switched by REL in place of STB.
     - The fault entry of ``signoff/nectar.toml`` (fails bandgap_startup).
   * - V5
     - review_start edited a mirror leg that had moved into the drawn cell, and stopped.
     - Moderate
     - It widens the four units of the VB leg in the sign-off's netlist.
     - review_start in doc/review-runs.md.
   * - V6
     - Below the rail sense's trip, with RUN and LOWRAIL both high, each latch PMOS was held
       against an NMOS: 5.2 to 6.6 uA in all at 1.17 to 1.40 V, against 3.2 to 3.9 uA before.
     - Minor
     - The latch PMOS are L = 10 (were 2), about a fifth of the current.
     - Reading; iq at 1.8 V.
   * - V7
     - The new core's schematic carried no estimated wire loads on its inner nets.
     - Minor
     - None needed: the drawn cell is simulated from its extraction in every row, and a drawn
       block carries no wire loads in its schematic, since LVS refuses them. The parent keeps
       the loads between the blocks.
     - Every row of ``signoff/nectar.toml``.

Fourth review
-------------

Held on the release latch, the recovery timer and the whole reference drawn, by reading the
start-up, rail sense, reset gate and top cells, the layout script, its GDS and extraction, and by
whole-circuit runs with the extracted core at the corners: collapses of 5 to 300 us, ramps, holds,
dips, start-up and trim over mismatch, and Vref over temperature. Figures below come from the
whole circuit with the drawn reference extracted unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - X1
     - 3 uA into the OTA output for 5, 30, 100 or 300 us with the latch released, at ss_cold,
       tt and ff_hot: the timer restarts the start-up, the ratio test passes and the latch
       releases, but within about 7 us the loop falls back to zero current (Vref 937 mV at
       400 us, 297 mV at 420 us at ss_cold). Only the second timer period holds.
     - Moderate
     - The collapse leaves CZ near the rail, and at the release it pulled OUT up through RZ. CZ
       is now tied to OUT while STB is high, and the release is qualified: once the ratio test
       passes a third of the sink is let go, the clamp holds the driver near twice its current,
       and the latch sets only when QB has charged (see doc/failures.md and the review of that
       change below). In the final CI run one restart holds at every corner after every
       collapse length, and Vref reads 803 to 808 mV at 800 us. Over 10 mismatch samples every
       sample holds after one restart at tt, ss_cold, ff_cold and the four crossings, but at
       ff_hot sample 9 needs two after the 5 us collapse. That case stays open in
       ``signoff/pending`` (bandgap_restarts_mismatch).
       The release near twice the current also leaves Vref high 100 us after a 1 us ramp at
       the hot crossings: 870.9 mV at ss_hot and 861.5 mV at ff_res_high nominal, up to
       911.8 mV over 30 samples. That is open too (bandgap_startup_crossings).
     - bandgap_restarts (bench bg_recover, rising edges of STB after each of the four
       collapses) at every corner; bg_recover over 10 mismatch samples at every corner and
       crossing in doc/review-runs.md.
   * - X2
     - Vref at tt peaked near 40 C, and the trimmed falling threshold read 1537.4, 1548.1 and
       1546.1 mV at -40, 27 and 85 C. Over 40 samples at -40 C, 1530 mV was 3.8 sigma under
       the mean.
     - Moderate
     - R1 is five units of the same 106 um as R3 (was 102.8 um), so R3/R1 is 9.6, and the trim
       target is 1553 mV, the middle of the band, since the threshold bows down by about 6 mV
       from 27 C to either end. R4's unit is 107.5 um, which restores the level that the
       longer R1 took away, so code 16 is typical again. In the final CI run the trimmed
       falling threshold at tt reads 1546.9, 1552.7 and 1546.6 mV at -40, 27 and 85 C, and
       mean minus three sigma over 20 samples is 1538.1 mV at -40 C.
     - trimmed_fall_spread (mean and 3 sigma over 20 samples at -40, 27 and 85 C inside 1530 to
       1570 mV); Vref at eight temperatures in doc/review-runs.md.
   * - X3
     - The drawn reference is 420.7 by 170.7 um (71,777 um2) against a goal of 40,000 um2 for
       the whole monitor.
     - Serious for the area goal
     - Open. The compact reference is drawn with the monitor's other blocks, next.
     - The pending row reference_area in ``signoff/pending``.
   * - X4
     - The start-up's XMN4 gate and CWVAT load VAT only, and VCMP, STB and WB leave the core
       42 to 79 um inside the cell.
     - Moderate
     - A dummy gate XMN4D on VBT (LVT, W = 5, L = 3.5, within 4% of XMN4's gate capacitance at
       every corner) and CWVBT beside CWVAT. Every port is led to the cell's left or right
       edge.
     - The fast-fall dips rows; tests/test_layout_ports.py reads every port's label from the
       GDS.
   * - X5
     - R4's rings were tied with R3's length, so with R4 at 80 um DRC and LVS still passed
       while the ties missed the ring. Bare numbers remained in the script.
     - Moderate
     - Each array's ties follow its own length, and the script stops when a tie would miss its
       ring. The remaining numbers are named in the plan.
     - tests/test_layout_ties.py draws the core with other R4 and R1 lengths and finds every
       tie on its ring.
   * - X6
     - BGOK rose above half the rail at a 0.57 to 0.61 V rail at ff_cold and fell 8 to 16 us
       later.
     - Minor
     - A MIM from the rail takes D1 along with it, BGOK's pull-down is LVT, a MIM on BGOK keeps
       its coupling low, and LOWRAIL empties BGOK through a power loss. BGOK stays under 7.6%
       of the rail from 0.3 to 0.9 V at every corner in the final CI run.
     - bgok_low_on_ramp (bench por) at every corner.
   * - X7
     - 4.56 uA at ff_hot against the plan's 4 uA there.
     - Minor
     - Open, for the drawn monitor, where the poly that only sets a bias becomes MOS current
       sources. The specification's 8 uA at tt is met.
     - iq at every corner in doc/review-runs.md; quiescent_current.
   * - X8
     - signoff/pending, this table, the README and doc/review-runs.md came from different runs.
     - Moderate
     - All four are written from one design. The README's and the datasheet's tables are
       generated from one CI run by scripts/results_table.py, and doc/review-runs.md by
       ``make review-runs``. The fourth spread attempt is recorded under T14, and its row is
       met.
     - Reading.
   * - X9
     - brownout_response rose from 2.30 to 3.18 us at ss_cold with the compensation zero.
     - Minor
     - Open, for the drawn monitor's comparator and divider. The limit is 5 us.
     - brownout_response.

Review of the qualified release
-------------------------------

The first answer to X1 (the release qualified for 10 to 15 us with the clamp fed at three times
the regulated current, CZ tied to X) was reviewed from the specification, the plan and the change
alone, by about 250 schematic runs of the bandgap and its start-up with the rail sense replaced
by a timed stimulus. The cell was changed after it, and the figures in the fix column come from
the same benches rerun on the changed cell unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - QB rested at 0 V and was charged only through a PMOS, so below the PMOS threshold QQ
       held STB low while LOWRAIL held REL low. With LOWRAIL clearing at a 0.9 to 1.3 V rail on
       a 1 us ramp the latch came up released on a dead loop, and Vref read 720 to 843 mV
       100 us after the ramp. After a dip to 0.9 V at ss -40 C, STB rose 42 us late.
     - Serious
     - QB is charged while the test passes and emptied through NMOS, by NRUN and by an LVT
       NMOS on LOWRAIL, and sets the latch directly. The same ramps now read 791 to 802 mV at
       four corners, and STB rises as the rail returns from 0.9 and 1.1 V dips.
     - bandgap_startup and bandgap_startup_mismatch; bg_start over 30 samples at every corner
       and crossing in doc/review-runs.md.
   * - R2
     - A 20 us collapse with the rail held at 1.45 V at ss -40 C: one of eight samples cycled
       through the timer every 83 us and never held, and another needed two restarts. At
       1.62 V the lowest Vref after the release was 0.57 V.
     - Serious
     - Partly fixed. Once the test passes, a third of the sink is let go, so the release comes
       near twice the regulated current with CZ on OUT. At 1.62 V the eight samples hold after
       one restart, the lowest Vref after the release 0.67 to 0.81 V. At 1.45 V, below the
       rail's range and under the falling threshold, one sample still never holds. BGOK and
       NRST stay low, and the sample holds after the next restart once the rail is back at
       1.62 V. Open for the next change to the start-up.
     - Review bench outside the project (eight samples at 1.45 and 1.62 V). The rows run at
       the corners' own rails.
   * - R3
     - After the release the ratio test failed again for 5 to 39 us at ss -40 C, and TMR rose
       to 0.56 V of its 0.75 V trip.
     - Moderate
     - As R2. At 1.62 V TMR now stays at 0 V after the release in all eight samples.
     - As R2.
   * - R4
     - BGOK's delay started when the test passed, during the qualification, and BGOK rose up to
       9.9 us before Vref was within 1% in 4 of 12 samples at ff, 85 C, 1.98 V.
     - Moderate
     - NSTB is a fourth input of the regulation gate, so the delay starts at the release.
     - Reading. The time from Vref within 1% to BGOK was not measured again.
   * - R5
     - X sat 118 to 141 mV under OUT's regulated level at ss -40 C, not a few tens of mV as
       the core's comment said.
     - Minor
     - CZ is back on OUT, and the comment is gone.
     - Reading.
   * - R6
     - The qualification was 7.0 to 7.9 us at ff, 85 C, 1.98 V against 12.2 us at ss.
     - Minor
     - It is now 5.3 us at ff, 85 C, 1.98 V and 12.8 us at ss -40 C. Its length only needs to
       cover the clamp's move from three to two times the current, a few microseconds, since
       CZ now follows OUT.
     - Qualification times read from the review bench.
   * - R7
     - Crossing current of the QQ inverter, 0.74 uA peak at ff, 85 C, for a few us.
     - None
     - The inverter is gone.
     - None.
   * - R8
     - Moving XMNZ's terminal moves about 1 fF between OUT and X.
     - Minor
     - XMNZ is back on OUT, as drawn.
     - The fast-fall dips rows on the extracted core.

Review of the datasheet and the README
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - D1
     - Release only past the rising threshold, a 5.4 mV trim step, a BGOK delay of about 100 us
       and assertion within microseconds for any fall were stated more widely than they hold.
     - Minor
     - Narrowed in both documents.
     - Reading.
