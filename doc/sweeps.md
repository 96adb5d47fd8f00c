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

Two settling runs then go side by side, one with vint starting at 0.35 V and one at 0.85 V, each with vprop
at vcm. Each is the loop bench's settling deck (PFD, both pumps as extracted, filter and bias on transistors,
the behavioural oscillator and divider fitted as above) on ngspice's default solver, and ref is placed 60 ps
ahead of the first fb edge after the PFD is enabled, as an open run with the pumps off finds it. Each run
lasts 450 reference cycles, and a run whose vint does not start within 5 mV of its starting value fails.
The loop model, started from the same vint with the same first error, first stayed within 10 ps after 363
cycles from 0.85 V at slow with the parameter sets before the damping change, the longest of the three
corners, so 450 cycles left about 24% of margin. With the damping change it needs 399 cycles there (run on
c455e0f), and the transistors from 0.85 V at slow did not settle within 450, so the count is to be sized
again.

The figures of each run are listed below.

| figure | meaning |
|---|---|
| start offset | frequency of the fitted oscillator at the starting vint, less 5.0 GHz |
| peak error | largest error of fb against its ref edge, with its sign (positive when fb lags) |
| lock time | time from the first compared edge to the first edge after which every error stays within 10 ps |
| end error | largest error over the last 10 cycles |
| slips | whole periods by which fb ran ahead of or behind its ref edge at the worst point |
| vprop range | lowest and highest vprop from one cycle before the first compared edge on |
| model lock time | the same lock time from the loop model, started from the same vint and first error |

### Runs at slow and fast

The runs were made with `signoff sim -j 1 --out build/sweeps/settle_CORNER sweeps/nitka.toml settle --corner
CORNER` (the command of `make sweep-settle`), slow and fast side by side, on the blocks, benches and sweep
script of commit c455e0f (CPP's reference at 44 µA and Rp at 24.7 kohm). Each ran beside the CI run of
c455e0f, which changes no figure, only the CPU seconds.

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
ended: its error fell from -316.6 ps to -31.7 ps by cycle 300 and was -10 to -11.6 ps over the last 10
cycles, so the lock time of 2245 ns is the run's last edge, and the run does not show where it settles. The
model came within 10 ps at 1995 ns, later than the 450 cycles were sized for (363 cycles at slow with the
parameter sets before the damping change). From 0.35 V vprop rose to 0.912 V, 344 mV above vcm, in the UP
pulses of the peak error; it did not clip.

At fast the run from 0.35 V pulled in with no slip, came within 10 ps in 1090 ns against the model's 945 ns,
and ended at 6.3 ps, the static error of the nominal pumps there (the loop bench's lock row reads 6.3 ps at
fast). The sweep printed no figure at fast, because its run from 0.85 V stopped: ngspice's default solver
found the time step too small at 264 ns ("trouble with node vprop"), and the bench then exits. The figures of
the run from 0.35 V above were read from its saved waveform and `low.csv` with the sweep script's own
functions (`wrapped`, `slipped_cycles`, `lock_time`, `model_figures`), outside the bench.
The run from 0.85 V at fast was then made once more outside the bench: its deck, as the sweep wrote it,
with `.options method=gear` in place of `method=trap`, run by ngspice in the same folder (the column's figures
marked GEAR). It ran through: the loop pulled in from 0.85 V with no slip, came within 10 ps in 830 ns against
the model's 960 ns, and ended at 6.0 ps, with vprop down to 0.290 V, 338 mV below vcm. Its figures were read
with the sweep script's `run_figures` and `model_figures`, and its first compared edge from the open run of
the same folder. The sweep script itself still runs trapezoidal integration.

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
| The run from 0.85 V started with vint at 0.511 V, 19 mV below the lock point, so it measured a 60 ps phase step (10 ps reached after 525 ns) and no pull-in | on KLU, ngspice's operating point of the settling deck at slow dropped the `.ic` of 0.85 V on vint without a warning, in the open run and the closed run alike, while 0.35 V and 0.70 V held | the figures of that run are not reported. `sweeps/settle.py` now runs its settling decks on the default solver, which holds 0.85 V, and fails a run whose vint does not start within 5 mV of its starting value. The run from 0.85 V at slow is still to be made |
| The run at fast was not made on da150c3 | the two runs at slow took 52 CPU-minutes each, and the time left did not hold another corner | run on c455e0f (above) |
| The run from 0.85 V at fast stopped at 264 ns (time step too small at vprop) on c455e0f | not traced; the default solver is used because KLU dropped the .ic of vint at 0.85 V | the same deck with gear integration ran through (above); the sweep script is not changed yet |
| The run from 0.85 V at slow was still 10 to 11.6 ps off when its 450 cycles ended, on c455e0f | with the damping change the model needs 399 cycles from 0.85 V at slow, more than the 450 cycles' margin allows for a loop that settles more slowly than the model | not changed; the cycle count is to be sized again from the new parameter sets |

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
