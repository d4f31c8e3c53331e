# nectar-sentry

nectar-sentry is a brown-out and power-on-reset monitor for the 1.8 V always-on rail of an
IoT system-on-chip, built on SKY130. It is powered from the rail it watches and holds its
active-low reset output NRST low from a 0.9 V rail until the rail has risen past its rising
threshold (past its falling threshold if it stops inside the hysteresis band during start-up),
the bandgap is in regulation and the trim code is valid. A single trim at 27 C
sets the falling threshold to 1.55 V within +-20 mV from -40 to 85 C. The rail runs from
1.62 to 1.98 V.

The reference is a current-mode sub-1 V bandgap, whose output is divided down to about
0.6 V (VCMP). A res_high_po ladder scales the rail to the same level, with a 5-bit trim at
its bottom and two hysteresis segments at its top. An LVT comparator with a load just short
of latching and a Schmitt buffer compares the two, and the reset gate combines its output with
BGOK and TRIMOK.

A rail sense runs beside this chain. It needs no reference and no bandgap current, and it
asserts NRST through NMOS paths alone whenever the rail is too low for the chain to decide,
so a fast fall to any rail from 0.9 V up is caught. It also restarts BGOK's delay after every
power loss, including losses too short and too deep for any other stage to act.

## Block diagram

```
 VDD ──┬──────────────────────┬───────────────────────┬──────────────────────────┐
       │                      │                       │                          │
 ┌─────┴──────┐  PG, OUT ┌────┴──────────────┐  VCMP ┌┴─────────────┐ CMPO ┌─────┴────┐
 │ bg_start   │◄────────►│ bandgap (drawn    ├──────►│ comp         ├─────►│ schmitt  │
 │ start-up,  │   VAT    │ whole): pnp 1:8,  │  IBN  │ LVT pair,    │      └────┬─────┘
 │ release    │◄─────────┤ R1, R3, R4, OTA,  ├──────►│ near-latching│           │ OK
 │ latch,delay│          │ mirror, driver,   │       │ load         │      ┌────┴─────┐
 └──┬───┬─────┘          │ MIMs              │       └──────▲───────┘      │ rstgate  ├── NRST
    │   │ WB             └───────────────────┘              │ VTAP         │ NOR of   │
    │   │   ┌────────────────────┐ RAILOK          ┌────────┴─────┐        │ G, LOW-  │
    │   └──►│ railsense          ├────────────────►│ divider      │◄─OK    │ RAIL     │
    │       │ headroom replica,  │ LOWRAIL         │ HYST top,    │        └────┬─────┘
    │       │ power-loss catch   ├──► bg_start,    │ TRIM bottom  │             │
    │       └────────────────────┘    rstgate      └──────────────┘       TRIMOK (pin)
    └── BGOK (pin)
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | the watched rail (0 to 1.98 V) and ground |
| TRIM0..TRIM4 | input | threshold code 0 to 31, default 16; a higher code raises both thresholds by about 4.5 mV a step |
| HYST0, HYST1 | input | hysteresis code, default 1 (about 21 mV in total); the falling threshold does not depend on it |
| TRIMOK | input | the codes are valid; NRST stays low while it is low; tie it high where no loader is used |
| NRST | output | active-low reset, push-pull to VDD, rated into 1 pF |
| BGOK | output | bandgap in regulation, after a delay of up to about 100 us, shorter where the resistors are low; restarted by every power loss |

The parent cell is `cells/nectar_top.spice`. Each block is one SPICE subcircuit in `cells/`,
with the reason for each size beside the device. The whole bandgap reference is one drawn cell,
`nectar_bandgap_core`: the pnp array, R1, R3, R4, the OTA, the PMOS mirror, the driver and the
compensation, balance and filter MIMs. It is drawn in `layout/nectar_bandgap_core.tcl`, and its
netlist `cells/nectar_bandgap_core.spice` is typed out in unit resistor segments by
`cells/nectar_bandgap_core.py`. Both read the resistor units from `cells/nectar_bandgap_core.units`.
`cells/nectar_bandgap.spice` only wraps the drawn cell with the wire loads between the blocks.
Every other cell is hand-written.

The trim loader `nectar_ctrl` (`rtl/nectar_ctrl.sv`) runs under BGOK, loads TRIM and HYST once
from OTP or from test pins, and raises TRIMOK 640 clocks later. Its self-checking testbench is in
`tb/`, and its flow script in `flow/`. The Verilog-A model `model/nectar.va` is fitted at each corner
by the model bench. `doc/datasheet.md` describes all of these for the user.

## Results

All figures come from `signoff run` on `signoff/nectar.toml`, `signoff/nectar_bandgap_core.toml` and
`signoff/nectar_crossings.toml` inside one `.ci/run` on a clean clone with an empty HOME, named above each table. The drawn
reference (`nectar_bandgap_core`, named "core" in the tables) is simulated from its extracted layout
(capacitance extracted), and every other block from its schematic with junction areas and
estimated wire loads. Each range runs over the corners tt (1.8 V, 27 C), ss (ss, 1.62 V, -40 C,
resistors and capacitors high), ff (ff, 1.98 V, 85 C, low) and ff cold (ff, 1.62 V, -40 C,
resistors and capacitors high), and the crossings' rows over the corners named in
`benches/crossings.toml`. Trimmed rows use the code that the production trim procedure takes from
one untrimmed ramp at 27 C at each process corner. `scripts/results_table.py` writes these tables from the run's
`build/signoff/*/spec/table.md`, and the same run fills the tables of `doc/datasheet.md`.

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

The drawn reference passes DRC (the kit's KLayout deck and Magic) with no error and matches its
schematic in LVS. It measures 420.7 by 170.7 um (71,777 um2). Its picture is
`doc/nectar_bandgap_core.png`, generated from the GDS by `make layout-png`, and the extracted
capacitance of its matched nets is in `doc/core-capacitance.md` (`make core-caps`).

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

## Getting started

You need the sign-off command `signoff`, which judges every row and prints its verdict on the
last line. Only SIGNOFF PASS is signed off. In the run above the core and the crossings
configurations give SIGNOFF PASS. `signoff/nectar.toml` gives SIGNOFF OPEN, open only for the rows
of the 3.3 V I/O channel, which is not built yet and stands in `signoff/pending`. You also need ngspice 45, Magic, Netgen,
KLayout, OpenVAF, Icarus Verilog, Yosys, the OpenROAD flow scripts under `$FLOW_HOME`, the SKY130
PDK under `$PDK_ROOT`, GNU make and Python 3.11. The Python packages are
listed in `python/requirements.txt` (numpy, scipy, pytest, matplotlib) and the make targets
install them. The trim procedure needs only numpy, and the error budget uses scipy.

Draw the core into `build/layout/nectar_bandgap_core.gds`:

```
make layout
```

Run the whole monitor at typical, with the production trim, its thresholds printed and a
plot written to `build/demo/nectar_demo.png`:

```
make demo
```

Run the tests, the whole sign-off of both configurations and the list of open items, as CI does:

```
make test
```

Use `signoff sim signoff/nectar.toml BENCH --corner tt` to run one bench while designing. `make rtl`
checks the trim loader in Yosys and Icarus, `make cosim` compiles it for the whole-circuit bench, and
`make flow` takes it through the stock OpenROAD flow into `build/flow`. The longer records are make
targets:

| Target | Writes | What it runs |
|---|---|---|
| `make model-records` | `doc/model-records.md`, `.json` | the model fitted at each corner, trim-code sweeps, the trim yield of 10,000 parts a corner, and the trimmed rows' transistor mismatch run for comparison |
| `make datasheet-plots` | `doc/curve_*.png` | the datasheet's curves, from the model records and two plot decks at tt |
| `make review-runs` | `doc/review-runs.md` | the design-review runs at the corners and each block's shortest bench at the crossings |
| `make mismatch-runs` | `doc/mismatch-runs.md`, `.json` | the block mismatch runs |
| `make budget` | `doc/error-budget.md` | the error budget against the spread run |
| `make core-caps` | `doc/core-capacitance.md` | the extracted capacitance of the core's matched nets |

## Benches

Every bench is a plain ngspice deck in `benches/`, except the command benches. trim, por, step and
ripple run the production trim procedure (`python/nectar/`) on one untrimmed ramp at 27 C first,
through `benches/trimmed.py`. model fits the Verilog-A model from block runs and runs it beside the
transistors, ctrl_tb runs the loader's Icarus testbench, and ctrl_flow runs the stock flow and times
its result. The spread and steps benches read the falling threshold from slow transient ramps in
place of DC sweeps, because a DC sweep through the comparator steps through gmin at nearly every
point and takes minutes a sample.

| Bench | Figures | Time (s) |
|---|---|---|
| func | falling threshold at default codes, and a fail if NRST rises again before 0.9 V | 4.6 |
| trim | trimmed falling and rising thresholds and hysteresis, at -40, 27 and 85 C | not printed |
| spread | untrimmed threshold less 1550 mV on a 0.05 V/ms ramp, OTA input error, one mismatch sample | about 4.7 a sample |
| steps | falling threshold of every code, largest step, monotonic | 31 |
| por | NRST share of VDD on 100 us and 1 us ramps, with TRIMOK low, and after losses to 0 V for 50 us and to 0.5 V for 20 us; the window runs from 0.9 V to the part's own rising threshold, and 20 us past the return after a loss; BGOK's share from 0.3 to 0.9 V on the same ramps | 113 |
| dips | NRST share and time to assert on six 1 us dips and one 8 V/ms fall, and NRST after a 0.7 V dip, eight whole monitors in one run | 254 |
| step | brown-out response (run at ss_cold only) | 10.0 at ss_cold |
| iq | supply current, no figure unless NRST is released | 1.7 |
| ripple | lowest NRST share of VDD under ripple | 14.4 |
| bg_loop | bandgap phase margin | 5.2 |
| bg_start | Vref after fast and slow ramps, both printed | 5.9 |
| bg_recover | Vref and NRST after a collapse of 30 us, and the start-up's restarts after collapses of 5, 30, 100 and 300 us, four whole monitors in one run | 34 |
| block_railsense | rail sense trip on a falling DC sweep | 1.3 |
| model | model fit from block runs, model against transistors at code 16 and at the code the trim gives the model, trim yield of 400 model parts | 65 |
| cosim | whole monitor with nectar_ctrl in d_cosim, late otp_valid, code 18 | 223 |
| ctrl_tb | failed checks of the loader's testbench (no corner) | 2.8 |
| ctrl_flow | routed slack and violations of the loader (no corner) | 88 |

The times are wall seconds of one run each at tt unless noted, printed by `.ci/run` on a clean
clone with an empty HOME on 2026-12-25. All runs of that sign-off took 4477 s together, and the
whole CI run, set-up, layout and pytest included, took 735 s of wall time on 8 cores and 76
CPU-minutes.

## Documents

- `doc/datasheet.md`: the user guide and datasheet, with every row, its source and its run.
- `doc/design_review.rst`: the findings of the plan's reviews, of the first cut's review, of
  the rail sense's review and of the trim loader's review, their fixes and the runs that cover them.
- `doc/model-records.md`: the model's fit, trim-code sweeps and trim yield at every corner (generated).
- `doc/review-runs.md`: the design-review runs at the corners and every block's shortest bench
  at the crossings (generated).
- `doc/error-budget.md` and `doc/mismatch-runs.md`: the error budget of the untrimmed threshold
  and of the trimmed drift, and the block mismatch runs it reads (generated).
- `doc/core-capacitance.md`: the extracted capacitance of the drawn reference's matched nets
  (generated).
- `doc/failures.md`: the design failures met, with cause and fix.
