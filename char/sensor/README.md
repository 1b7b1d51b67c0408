# char/sensor: fault, calibration and benches of the bulk current sensors

Entry points (Python 3 + numpy; ngspice; the kit under $PDK_ROOT or $KIT):

```
python3 char/sensor/flow.py heavy [--jobs N] [--publish] [--resume]   # make sensor-heavy
python3 char/sensor/flow.py typ   [--jobs N] [--publish] [--resume]   # make sensor-typ / sensor-publish
python3 tests/sensor/run_all.py [--only S]           # the CI sensor checks, by hand
```

Outputs go to build/sensor/<target>/; `--publish` copies the tables and design point into
reports/sensor/ and the report into reports/sensor_calibration.md (the plot, calibration.svg,
stays in build/). The CI checks are listed in flow/checks.py (`sensor/*`, `fault/sensor/*`).

| file | one concept |
|---|---|
| limits.py | the gates' limits, one named constant each (levels, window, tolerances), read by the checks and their limit cases |
| fault.py | bastos2012 eq. (1) pulse, 50 ps wide at half peak, as a PWL source |
| bench.py | one deck: a sensor + the monitored block (both netlists are parameters); each run in a folder of its own under this process's root (SENSOR_WORK, else build/sensor/work/pid<pid>), no wall-clock limit |
| search.py | bisection on a monotone yes/no property (k probes a round) |
| calib.py | victim-to-50 % test, flag test, Ymin(X), Ymax(X) |
| pulse_table.py | fault amplitude per side / corner / temperature |
| calibrate.py | the X/Y table |
| design_point.py | widest common window over all conditions -> (X, Y) |
| behaviour.py, point.py | response, reset, switching noise, supply and well tie at the design point |
| devices.py | device list of a netlist (CDL twin check, area estimate) |
| paper_table.py | reads the paper's Table 1 from docs/references at report time |
| report.py, svgplot.py | calibration.md, overhead.csv, calibration.svg |
| layout_report.py | sensor_layout.md: the drawn sensors' size, DRC/LVS/PEX and the extracted sensors' response, reset, switching, leakage and overhead (point.py --sensor-n/--sensor-p on the extracted netlists) |
| jobs.py | parallel tasks (SENSOR_JOBS or --jobs) |

Design notes: DESIGN.md. Checks: tests/sensor/run_all.py. Each gate at its limit and just past
it: tests/sensor/limit_cases.py, listed by flow/checks_sensor_limits.py (`gate/sensor/*`).
