# nectar-sentry

nectar-sentry is a brown-out and power-on-reset monitor for the 1.8 V always-on rail of an
IoT system-on-chip, built on SKY130. It is powered from the rail it watches and holds its
active-low reset output NRST low from a 0.9 V rail until the rail is above its rising
threshold, the bandgap is in regulation and the trim code is valid. A single trim at 27 C
sets the falling threshold to 1.55 V within +-20 mV from -40 to 85 C. The rail runs from
1.62 to 1.98 V.

The reference is a current-mode sub-1 V bandgap, whose output is divided down to about
0.6 V (VCMP). A res_high_po ladder scales the rail to the same level, with a 5-bit trim at
its bottom and two hysteresis segments at its top. An LVT comparator with a latching load
and a Schmitt buffer compares the two, and the reset gate combines its output with BGOK and
TRIMOK.

## Block diagram

```
 VDD ──┬──────────────────────┬───────────────────────┬──────────────────────────┐
       │                      │                       │                          │
 ┌─────┴──────┐  PG, OUT ┌────┴──────────────┐  VCMP ┌┴─────────────┐ CMPO ┌─────┴────┐
 │ bg_start   │◄────────►│ bandgap           ├──────►│ comp         ├─────►│ schmitt  │
 │ start-up,  │   VAT    │ pnp 1:8, R1, R3,  │  IBN  │ LVT pair,    │      └────┬─────┘
 │ ratio test,│◄─────────┤ R4 tap, PMOS      ├──────►│ latching load│           │ OK
 │ delay      │   HOK    │ driver, NMOS      │       └──────▲───────┘      ┌────┴─────┐
 └─────┬──────┘◄─────────┤ mirror, master    │              │ VTAP         │ rstgate  ├── NRST
       │                 └───────────────────┘       ┌──────┴───────┐      │ OK·BGOK· │
       │ BGOK                                        │ divider      │◄─OK  │ TRIMOK   │
       ├─────────────────────────────────────────────┤ HYST top,    │      └────┬─────┘
       │                                             │ TRIM bottom  │           │
       └── BGOK (pin)                                └──────────────┘      TRIMOK (pin)
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | the watched rail (0 to 1.98 V) and ground |
| TRIM0..TRIM4 | input | threshold code 0 to 31, default 16; a higher code raises both thresholds by about 4.6 mV a step |
| HYST0, HYST1 | input | hysteresis code, default 1 (about 30 mV in total); the falling threshold does not depend on it |
| TRIMOK | input | the codes are valid; NRST stays low while it is low; tie it high where no loader is used |
| NRST | output | active-low reset, push-pull to VDD, rated into 1 pF |
| BGOK | output | bandgap in regulation, after a delay of about 100 us |

The parent cell is `cells/nectar_top.spice`. Each block is one hand-written SPICE subcircuit
in `cells/`, with the reason for each size beside the device.

## Results

All figures come from the `signoff run signoff/nectar.toml` inside `.ci/run` of 2026-12-25 on the schematic
netlists, with junction areas and estimated wire loads; no layout is extracted yet. The
worst value over the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and
capacitors high) and ff_hot (ff, 1.98 V, 85 C, low) is given. Trimmed rows use the code that
the production trim procedure takes from one untrimmed ramp at 27 C at each process corner.

| Row | Limit | Result (schematic) | Where |
|---|---|---|---|
| Falling threshold, default codes | 1450 to 1650 mV | 1540.0 to 1546.1 mV | every corner |
| Falling threshold after trim, -40 to 85 C | 1530 to 1570 mV | 1537.1 to 1553.5 mV | worst at ff_hot, -40 C |
| Hysteresis after trim, HYST = 1 | 15 to 40 mV | 27.3 to 36.7 mV | worst at ss_cold, 85 C |
| Rising threshold after trim | at most 1610 mV | 1589.4 mV | ff_hot, 85 C |
| Untrimmed threshold less 1550 mV, mean +- 3 sigma | at most 62 mV | -51.5 to 50.6 mV | tt, 30 samples |
| Same, stretch | at most 38.75 mV | 50.6 mV (missed) | tt, 30 samples |
| Largest trim step, monotonic | at most 6 mV | 5.56 mV, monotonic | tt |
| NRST on a 100 us and a 1 us ramp, from 0.9 V | at most 10% of VDD | 0.022% | ff_hot |
| Brown-out response, 1.8 to 1.45 V in 1 us | at most 5 us | 1.29 us | ss_cold |
| Quiescent current at 1.8 V | at most 8 uA | 4.97 uA | tt |
| Ripple immunity, 50 mV at 1 MHz on 1.70 V (stretch) | at least 90% | 99.94% | tt |
| Bandgap phase margin | at least 45 deg | 56.5 deg | ss_cold |
| Bandgap start-up, Vref 100 us after 1 us and 100 us ramps | 760 to 840 mV | 808.7 to 812.4 mV | every corner |

The Verilog-A model, the control logic and the drawn bandgap are not built yet. Their rows
stand in `signoff/pending`, which also lists every other part not built yet.

## Getting started

You need the sign-off command `signoff`, which judges every row and prints its verdict on the
last line. Only SIGNOFF PASS is signed off. The present verdict is SIGNOFF OPEN, because the
rows in `signoff/pending` are open. You also need ngspice 45, the SKY130 PDK under
`$PDK_ROOT`, GNU make and Python 3.11. The Python packages are listed in
`python/requirements.txt` and the make targets install them. The trim procedure needs only
numpy, so scipy is not used.

Run the whole monitor at typical, with the production trim, its thresholds printed and a
plot written to `build/demo/nectar_demo.png`:

```
make demo
```

Run the tests, the whole sign-off and the list of open items, as CI does:

```
make test
```

Use `signoff sim signoff/nectar.toml BENCH --corner tt` to run one bench while designing, and
`make review-runs` to rerun the design-review runs recorded in `doc/review-runs.md`.

## Benches

Every bench is a plain ngspice deck in `benches/`, except trim, por, step and ripple. These run
the production trim procedure (`python/nectar/`) on one untrimmed ramp at 27 C first, through
`benches/trimmed.py`. The spread and steps benches read the falling threshold from slow
transient ramps in place of DC sweeps, because a DC sweep through the latching comparator
steps through gmin at nearly every point and takes minutes a sample.

| Bench | Figures | Time at tt (s) |
|---|---|---|
| func | falling threshold at default codes, and a fail if NRST rises again before 0.9 V | 2.7 |
| trim | trimmed falling and rising thresholds and hysteresis, at -40, 27 and 85 C | 2.9 to 3.6 a temperature |
| spread | untrimmed threshold less 1550 mV, OTA input error, one mismatch sample | about 1.4 a sample, 42 for 30 |
| steps | falling threshold of every code, largest step, monotonic | 11.1 |
| por | NRST share of VDD on 100 us and 1 us ramps, and with TRIMOK low | 7.6 |
| step | brown-out response (run at ss_cold only) | 3.9 at ss_cold |
| iq | supply current | 0.7 |
| ripple | lowest NRST share of VDD under ripple | 6.3 |
| bg_loop | bandgap phase margin | 0.6 |
| bg_start | Vref after fast and slow ramps | 2.0 |

The times are wall seconds of one ngspice thread each, printed by `.ci/run` on a clean clone
with an empty HOME on 2026-12-25. All runs of that sign-off took 142 s of CPU time together,
and the whole CI run, set-up and pytest included, took 29 s of wall time on 8 cores and
printed SIGNOFF OPEN.

## Documents

- `doc/design_review.rst`: the findings of the plan's reviews, their fixes and the runs that
  cover them.
- `doc/review-runs.md`: the corner runs of `make review-runs` (generated).
- `doc/failures.md`: the design failures met, with cause and fix.
