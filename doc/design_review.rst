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
       The reference holds within 1% down to 1.32 V at ss_cold, 1.24 V at tt and 1.18 V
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
     - BGOK is the AND of the ratio test, the driver-limit sense and a headroom replica of
       the driver path, then a delay of about 100 us run by an always-on bias. It falls
       0.02 to 0.13 V of rail before Vref moves by 1%, and NRST stays below 10% of VDD
       below 1.45 V on a 0.4 V/ms triangle from 1.0 to 1.98 to 0.9 V at every corner.
       The triangle is faster than the 10 ms one of the review.
     - ``bg_supply`` at the three corners (BGOK rise and fall beside the 1% point, NRST
       below 1.45 V on the rise and fall).
   * - R4
     - The OTA offset was under-budgeted, with a gain of 7.8 to Vref, not 5.
     - Serious
     - Pair at 300 um2 each, loads at 400 um2. The OTA input error is 0.57 mV sigma at the
       taps. The mirror legs, moved to L = 20 um after the first mismatch run gave a 2.1%
       sigma of the threshold, now dominate. The untrimmed threshold less 1550 mV spans
       -51.5 to 50.6 mV at mean minus and plus three sigma, against 62 mV. The Python error budget is not built.
     - ``spread`` (30 samples at tt, prints the OTA input error). The budget is on the
       pending list.
   * - R5
     - Transmission gates at a 0.8 V tap conduct only in subthreshold at ss, -40 C.
     - Serious
     - Binary trim segments at the bottom of the ladder on NMOS switches. The tap time
       constant is 0.34 us at 1.62 V and 0.37 us at 1.45 V at ss_cold, and the brown-out
       response is 1.29 us against 5 us.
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
     - Steps of 3.5 to 5.6 mV, monotonic, over a range of 1477 to 1620 mV at tt. Switch
       on-resistance is about u/120.
     - ``steps`` at tt. The model's trim-yield run is on the pending list with the model.
   * - R9
     - Bottom hysteresis segments moved the falling threshold with HYST.
     - Minor
     - Hysteresis segments at the top, shorted while OK is high. The falling threshold
       moves 0.23 mV between HYST = 0, 1 and 3 at tt.
     - ``review_hysteresis`` at tt.
   * - R10
     - CPU time of the sign-off run.
     - Note
     - One whole-circuit slow ramp takes 2 to 4 s. The whole sign-off run takes about
       1 minute on 8 cores.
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
