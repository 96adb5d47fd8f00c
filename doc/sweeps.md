# Sweeps

Two sweeps are too long for CI and run as make targets instead. The settling sweep starts the loop's settling
run from both ends of vint's window, so that the loop must pull in a frequency error rather than a phase step.
The pump sweep runs the pump bench with 100 mismatch samples in place of the 10 that CI runs. This page records
each run that was made, with its failures. Neither sweep runs in CI, and neither is judged against a row.

| target | command | cores |
|---|---|---|
| `make sweep-settle` | `signoff sim -j 1 --out build/sweeps/settle_CORNER sweeps/nitka.toml settle --corner CORNER`, for each corner of `SWEEP_CORNERS` (default `slow fast`) in turn | 2 |
| `make sweep-pump` | `signoff sim -j 2 --out build/sweeps/pump signoff/nitka.toml pump --corner slow --samples 100` | `SWEEP_CORES` (default 2) |

`sweeps/nitka.toml` includes `signoff/nitka.toml` and adds the bench `settle` (`sweeps/settle.py`), so the
sweep gets the corner's models and the extracted pumps exactly as the loop bench does. Because the file lies
outside `signoff/`, `signoff run` in CI never sees the bench.

## Pull-in from the ends of vint's window

### How the run is made

The sweep measures what the loop bench measures, with the loop bench's own functions: the band and vint for
5.0 GHz at N = 25 with the oscillator alone, the whole deck's offset from a run of every block with the pumps
off, and the lock point. The loop bench fits the behavioural oscillator over 30 mV about the lock point, which
would be extrapolated a quarter of a volt here, so the oscillator alone is run at 0.35 V, 0.85 V and halfway
between each end and the lock point, and a parabola through the lock point is fitted to those four points.
The loop model's parameters are measured at the same corner while the preset is found.

The settling runs then go side by side, one with vint starting at 0.35 V and one at 0.85 V, each with vprop
at vcm. Each is the loop bench's settling deck (PFD, both pumps as extracted, filter and bias on transistors,
the behavioural oscillator and divider fitted as above) on ngspice's default solver with gear integration,
and ref is placed 60 ps ahead of the first fb edge after the PFD is enabled, as an open run with the pumps
off finds it. A run whose vint does not start within 5 mV of its starting value fails.

Each run lasts 1.3 times the reference cycles that the loop model, started from the same vint with a 60 ps
step, needs to stay within 10 ps. The margin covers a settling run that is slower than the model: in the CI
run of c455e0f the settling run's tail time constant at slow was 450 ns against the model's 363 ns, and 450
cycles from 0.85 V at slow, 13% more than the model's 399, ended 10 to 11.6 ps off. The sweep fails if the
loop model cannot be measured, because it then has no length for the runs.

`make sweep-settle` runs both starts at each corner of `SWEEP_CORNERS`, on two cores. To run one start
alone, pass it to the bench, for example
`signoff sim -j 1 -D starts=high --out build/sweeps/settle_fast sweeps/nitka.toml settle --corner fast`.

The figures of each run are listed below.

| figure | meaning |
|---|---|
| start offset | frequency of the fitted oscillator at the starting vint, less 5.0 GHz |
| peak error | largest error of fb against its ref edge, with its sign (positive when fb lags) |
| lock time | time from the first compared edge to the first edge after which every error stays within 10 ps |
| end error | largest error over the last 10 cycles |
| slips | whole periods by which fb ran ahead of or behind its ref edge at the worst point |
| vprop range | lowest and highest vprop from one cycle before the first compared edge on |
| cycles | compared reference cycles of the run, as the model sized it |
| model lock time | the same lock time from the loop model, started from the same vint and first error |

### Runs on gear integration, on e6dea0a

These runs were made on the blocks and benches of commit e6dea0a, the same as those of c455e0f, with the
sweep script on gear integration and sized by the model. The run at slow was `signoff sim -j 1 --out
build/sweeps/settle_slow sweeps/nitka.toml settle --corner slow`, with both starts side by side, and the run
at fast was the same command with `-D starts=high`, beside it. The run from 0.35 V at fast was not made. The
machine was shared with other work, so the CPU seconds are high.

| figure | slow, from 0.35 V | slow, from 0.85 V | fast, from 0.85 V |
|---|---|---|---|
| preset: band, lock vint (V), whole deck against the oscillator alone (MHz) | 19, 0.5300, +1.29 | | 15, 0.5709, +4.18 |
| start offset (MHz) | -42.9 | +31.6 | +44.5 |
| cycles | 361 | 520 | 251 |
| first error (ps) | 61.1 | not run to its end | 57.8 |
| peak error (ps), settling run | +454.0 | not run to its end | -380.7 |
| peak error (ps), model | +370.0 | -294.5 | -345.7 |
| lock time (ns), settling run | 1105 | not run to its end | 830 |
| lock time (ns), model | 1380 | 1995 | 960 |
| end error (ps) | 4.2 | not run to its end | 3.5 |
| slips, settling run and model | 0, 0 | not run to its end, 0 | 0, 0 |
| vprop range (V) | 0.552 to 0.912 | not run to its end | 0.290 to 0.704 |
| vint at the end (V) | 0.5401 | not run to its end | 0.5784 |
| CPU of the run (s) | 4411 | not run to its end | 3129 |

At fast the loop pulled in 44.5 MHz from 0.85 V with no slip and came within 10 ps in 830 ns, 14% sooner
than the model's 960 ns, as the same deck on gear did outside the bench on c455e0f. Its error crossed zero near cycle 210
and was +3.1 to +3.5 ps over the last 10 cycles, still rising towards the static error of about 6 ps that
the longer run ended at.

At slow from 0.35 V gear integration moved the figures little against the trapezoidal run of c455e0f. The
lock time is 1105 ns against 1115 ns, the peak error +454.0 ps against +455.6 ps, and vprop rose to the same
0.912 V. The end error of 4.2 ps after 361 cycles is lower than the 5.7 ps after 450, because the error was
still drifting towards the static error of about -5.6 ps when the shorter run ended.

The run from 0.85 V at slow, sized at 520 cycles, was stopped before its end, and left no figure. On
trapezoidal integration on c455e0f it pulled in with no slip but was still 10 to 11.6 ps off after 450 cycles
(below).

### Runs at slow and fast on trapezoidal integration, on c455e0f

These runs were made with `signoff sim -j 1 --out build/sweeps/settle_CORNER sweeps/nitka.toml settle --corner
CORNER`, slow and fast side by side, on the blocks, benches and sweep script of commit c455e0f (CPP's
reference at 44 µA and Rp at 24.7 kohm). The script then ran trapezoidal integration and 450 cycles from each
start. Each ran beside the CI run of c455e0f, which changes no figure, only the CPU seconds.

| figure | slow, from 0.35 V | slow, from 0.85 V | fast, from 0.35 V | fast, from 0.85 V |
|---|---|---|---|---|
| preset: band, lock vint (V), whole deck against the oscillator alone (MHz) | 19, 0.5300, +1.29 | | 15, 0.5708, +4.18 | |
| start offset (MHz) | -42.9 | +31.6 | | |
| first error (ps) | 59.7 | 58.8 | 56.3 | 57.9, GEAR |
| peak error (ps), settling run | +455.6 | -316.6 | +351.0 | stopped at 264 ns on TRAP; -381.3 on GEAR |
| peak error (ps), model | +369.9 | -294.5 | +349.7 | -345.7 |
| lock time (ns), settling run | 1115 | 2245, the run's last edge | 1090 | 830, GEAR |
| lock time (ns), model | 1380 | 1995 | 945 | 960 |
| end error (ps) | 5.7 | 11.6 | 6.3 | 6.0, GEAR |
| slips, settling run and model | 0, 0 | 0, 0 | 0, 0 | 0 (GEAR), 0 |
| vprop range (V) | 0.550 to 0.912 | 0.335 to 0.648 | 0.617 to 1.005 | 0.290 to 0.704, GEAR |
| vint at the end (V) | 0.5410 | 0.5436 | 0.5772 | 0.5771, GEAR |
| CPU of the run (s) | 4256 | 4289 | not printed | 3575, GEAR |

At slow the loop pulled in 42.9 MHz from 0.35 V with no slipped cycle and came within 10 ps 19% sooner
than the model. From 0.85 V it pulled in 31.6 MHz with no slip, but it was still settling when the run
ended. Its error fell from -316.6 ps to -31.7 ps by cycle 300 and was -10 to -11.6 ps over the last 10
cycles, so the lock time of 2245 ns is the run's last edge. From 0.35 V vprop rose to 0.912 V, 344 mV above
vcm, in the UP pulses of the peak error, and did not clip.

At fast the run from 0.35 V pulled in with no slip, came within 10 ps in 1090 ns against the model's 945 ns,
and ended at 6.3 ps, the static error of the nominal pumps there. The run from 0.85 V stopped at 264 ns,
because ngspice found the time step too small at vprop, and the sweep then printed no figure at fast. The
figures from 0.35 V were read from its saved waveform with the sweep script's own functions, outside the
bench. The deck from 0.85 V, as the sweep wrote it, was then run once more by ngspice in the same folder with
gear integration in place of trapezoidal (the figures marked GEAR). It ran through, with no slip, and came
within 10 ps in 830 ns against the model's 960 ns, with vprop down to 0.290 V, 338 mV below vcm. Since then
the sweep script runs every settling deck on gear integration.

### Earlier run at slow, on da150c3

This run of `make sweep-settle` was made on commit da150c3, with no block changed in the working tree when its
netlists were taken. The bias (`blocks/bias.sp`) and the filter (`blocks/lf.sp`) were changed afterwards by
other work, so a run on a later tree can differ. Its settling decks ran on KLU, which `sweeps/settle.py` has
not used since (see the failures below). The run at fast was not made.

The preset found band 19 and a lock vint of 0.5301 V, with the whole deck 1.26 MHz above the oscillator alone.
Over the window the fitted oscillator has 187.9 MHz/V and -279.0 MHz/V², against 196.5 MHz/V and -252.6
MHz/V² about the lock point. It lies within 1.2 MHz of the oscillator alone (transistors, schematic) at each
of the four points, and starts 42.9 MHz low at 0.35 V and 31.6 MHz high at 0.85 V.

| figure | from 0.35 V, settling run | from 0.35 V, model | from 0.85 V, model |
|---|---|---|---|
| first error (ps) | 59.6 | 59.6 | 57.6 |
| peak error (ps) | +467.5 | +431.8 | -350.3 |
| lock time (ns) | 1045 | 1185 | 1705 |
| end error (ps) | 7.0 | | |
| slips | 0 | 0 | 0 |
| vprop range (V) | 0.554 to 0.874 | | |
| vint at the end (V) | 0.5396 | | |
| CPU of the run (s) | 3134 | | |

The settling run holds the PFD, the filter and the bias on transistors from their schematics, the pumps as
extracted, and the oscillator and divider as the behavioural model. The model is the loop model fitted to the
blocks of the same corner in the same run. From 0.35 V the loop pulled in 42.9 MHz with no slipped cycle,
and reached 10 ps 11.8% sooner than the model. vprop at the compared edges peaked at 0.771 V (cycle 28), and
its highest value, 0.874 V or 306 mV above vcm, came in the UP pulses there. A 467 ps pulse of CPP's 75 µA of
charge gain into Cp's 360 fF (the parameter set at slow in `tests/cases/`) adds 97 mV, which accounts for that
peak, so vprop did not clip. The error settled near -5.6 ps, so the end error of 7.0 ps is the static error of
the nominal pumps at slow (the loop bench's lock row read 6.6 ps there in the CI run of e48397d).

A check of the corrected script was then run outside make, with the same corner's models and netlists and the
same fitted oscillator, for 40 cycles from each end on the default solver. Both runs started at their vint.
From 0.35 V it repeated the KLU run (first error 59.6 ps, peak +468.0 ps, vprop up to 0.874 V). From 0.85 V
the error reached -378.9 ps by cycle 40 and vprop fell to 0.342 V, 225 mV below vcm, against a peak of
-350.3 ps in the model. Each 40-cycle run took about 298 CPU-s, close to the 7.0 CPU-s a cycle of KLU.

### Failures

| failure | cause | what was done |
|---|---|---|
| The run from 0.85 V started with vint at 0.511 V, 19 mV below the lock point, so it measured a 60 ps phase step (10 ps reached after 525 ns) and no pull-in | on KLU, ngspice's operating point of the settling deck at slow dropped the `.ic` of 0.85 V on vint without a warning, in the open run and the closed run alike, while 0.35 V and 0.70 V held | the figures of that run are not reported. `sweeps/settle.py` runs its settling decks on the default solver, which holds 0.85 V, and fails a run whose vint does not start within 5 mV of its starting value |
| The run at fast was not made on da150c3 | the two runs at slow took 52 CPU-minutes each, and the time left did not hold another corner | run on c455e0f |
| The run from 0.85 V at fast stopped at 264 ns (time step too small at vprop) on c455e0f | trapezoidal integration on the default solver, which is used because KLU dropped the .ic of vint at 0.85 V | the same deck on gear integration ran through, and `sweeps/settle.py` now runs every settling deck on gear |
| The run from 0.85 V at slow was still 10 to 11.6 ps off when its 450 cycles ended, on c455e0f | with the damping change the model needs 399 cycles from 0.85 V at slow, and the settling run's tail there is slower than the model's | each run now lasts 1.3 times the model's cycles from its own start (520 from 0.85 V at slow) |

## Pump bench at 100 mismatch samples

### Run at slow on c455e0f

`make sweep-pump SWEEP_CORES=4` was run on the blocks and benches of commit c455e0f (CPP's reference at 44 µA,
Rp at 24.7 kohm), partly beside the CI run of that commit. All 100 samples ran, 80 CPU-seconds a sample on
average (8022 CPU-s in all). The target exited with status 1, with every sample measured and the row
static_phase_error missed.

| figure | static phase error (ps) | spur (dBc) |
|---|---|---|
| worst | 47.2 (sample 25) | -50.6 (sample 54) |
| mean, sigma | 20.2, 11.8 | -52.7, 0.9 |
| samples over the limit | 35 of 100 over 25 ps | none over -45 dBc |
| worst of samples 1 to 10, which CI runs | 39.2 (sample 8) | |

The ten samples with the largest static phase error:

| sample | static phase error (ps) | spur (dBc) |
|---|---|---|
| 25 | 47.2 | -55.8 |
| 14 | 46.2 | -53.7 |
| 24 | 45.6 | -53.8 |
| 96 | 43.3 | -52.1 |
| 69 | 42.6 | -54.5 |
| 15 | 42.3 | -51.1 |
| 71 | 41.8 | -53.5 |
| 86 | 40.8 | -54.0 |
| 8 | 39.2 | -54.1 |
| 33 | 39.1 | -54.1 |

A third of the samples miss 25 ps, and the worst of CI's 10 samples (39.2 ps) does not bound the spread at slow: 8 samples of the 100 exceed it. The spur meets the
stretch goal of -45 dBc in every sample, with 5.6 dB to spare at the worst.

### Earlier run at slow, on da150c3

This run of `make sweep-pump` was made on commit da150c3 at slow, with no block changed in the working tree
(the bias and the filter were changed later by other work). The pump bench holds the PFD, the filter, the bias
and the oscillator on transistors from their schematics, and the pumps as extracted. The run was stopped after 15 of its 100 samples so that the settling sweep could run within two
cores, because a sample took 80 to 172 CPU-seconds (109 on average). The 100 samples need about 180
CPU-minutes, which is 90 minutes on two cores. No sample failed to run.

| sample | static phase error (ps) | zero at 0.35 V (ps) | zero at 0.85 V (ps) | spur (dBc) | CPU (s) |
|---|---|---|---|---|---|
| 1 | 18.0 | -18.0 | +3.9 | -56.5 | 127 |
| 2 | 20.2 | +3.2 | +20.2 | -55.6 | 103 |
| 3 | 12.5 | -10.6 | -12.5 | -56.5 | 80 |
| 4 | 30.9 | -30.9 | -17.8 | -57.4 | 126 |
| 5 | 14.5 | +10.8 | +14.5 | -56.8 | 91 |
| 6 | 34.1 | -34.1 | -13.6 | -57.0 | 126 |
| 7 | 22.2 | -22.2 | -16.6 | -57.0 | 92 |
| 8 | 39.2 | -39.0 | -39.2 | -58.0 | 172 |
| 9 | 6.0 | +6.0 | +1.0 | -56.7 | 97 |
| 10 | 10.7 | +2.2 | +10.7 | -56.0 | 126 |
| 11 | 18.9 | -18.9 | -16.1 | -57.1 | 84 |
| 12 | 3.2 | -3.2 | -1.5 | -56.1 | 86 |
| 13 | 13.1 | -13.1 | -4.5 | -57.1 | 83 |
| 14 | 45.9 | -45.9 | -15.0 | -58.0 | 117 |
| 15 | 41.7 | +11.1 | +41.7 | -55.2 | 125 |

Over the 15 samples the static phase error is 45.9 ps at worst, 22.1 ps on average with a sigma of 13.3 ps,
and 5 samples exceed the specification's 25 ps (samples 4, 6, 8, 14 and 15). The spur is -55.2 dBc at worst,
-56.7 dBc on average with a sigma of 0.8 dB, and every sample meets -45 dBc. Samples 1 to 10 are those of CI,
and sample 8 gives the 39.2 ps that CI reports at slow. Samples 14 and 15 exceed it, so the worst of the 10
samples understates the spread at slow.
