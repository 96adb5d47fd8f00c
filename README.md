# NITKA

NITKA is the core-clock PLL of a many-core accelerator on IHP SG13G2. It multiplies a 200 MHz reference by
N = 25 or 26 in an LC oscillator at 5.0 or 5.2 GHz, and a divide-by-2 gives the 2.5 or 2.6 GHz clock of a
compute cluster on a 0.5 pF spine. The loop is an integer-N dual-path charge-pump PLL with a 3 to 5 MHz
bandwidth. The oscillator is a PMOS cross-coupled pair fed from a PMOS mirror through an LC filter resonant at
twice the oscillation frequency, so that the mirror's flicker noise does not up-convert.

Every analog block is a hand-written SPICE subcircuit on the PDK's devices in `blocks/`. The coils are pi
models in `models/coil.sp`, because the PDK has no inductor model, and they stay outside every block.
Both charge pumps are drawn as one cell, `pumps`, by `layout/pumps.py`: gdstk places the PDK's KLayout
PCells and standard cells in rows, with matched devices interleaved between dummies, and wires them on fixed
channels and spines. The cell passes the PDK's DRC deck and LVS, and every bench that holds the pumps
simulates its capacitance-only extraction, with each device's fingers merged back into one device
(`layout/merge.py`).

![The drawn pumps](doc/pumps_layout.png)

## Block diagram

```
ref 200M --+-----------------> PFD --up/dn--+--> CPP --> vprop -- Rp||Cp to vcm --+
           |                    ^           +--> CPI --> vint --- Ci, hold, preset -+
           |                    | fb 200M                                           v
           |               DIV (4 x 2/3) <-- BUFD <---------- VCO (LC, 2f0 filter, 5-bit bank)
           |                    |                                  |
           |                  DIV2 --> fb100 -+                   BUFO --> OUTDIV /2 (CML) --> OUTDRV --> spine 0.5 pF
           +----------> DIV2 --> clk100 ------+--> CTRL (SystemVerilog, 100 MHz)
BIAS: constant-gm core with start-up, V/R pump reference, vcm, preset levels and varactor bias
```

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 0650192 (`signoff run` on
`signoff/nitka.toml` and `signoff/pumps.toml` inside it), whose circuits and layout this page describes. The
loop bench at slow is the one exception: in that run a transfer run lost vint's start on KLU and the bench
failed, so its figures come from `signoff sim` of the loop bench at slow on c6f1a6e, which runs such a deck
again on the default solver. The corners are tt (1.20 V, 27 °C), slow (ss, 1.14 V, 125 °C) and fast (ff, 1.26
V, -40 °C). The pumps are the one drawn block: every bench that holds them (pump, loop, model, wake and
charge) simulates their extraction, with the other blocks as schematics. The source says what made each
figure: the transistors (with the extracted pumps where the bench holds them), the loop model fitted to the
blocks of the same corner in the same run, CTRL's RTL in Icarus, or the routed logic. Figures that miss their
limit are marked, and stand in `signoff/pending` with the reason and the attempts made. `doc/datasheet.md`
gives every row of the same run with its source, and the area of every block. Its loop rows hold no value,
because signoff's values.csv leaves out a bench's figures at every corner once the bench fails at one, so this
table gives them.


| row | limit | tt | slow | fast | bench, source |
|---|---|---|---|---|---|
| band_low | ≤ 5.0 GHz | 4.647 | 4.641 | 4.633 | vco, transistors |
| band_high | ≥ 5.2 GHz | 5.592 | 5.738 | 5.435 | vco, transistors |
| band_overlap | ≥ 20 % | 61.4 | 50.8 | 68.8 | vco, transistors |
| bandwidth_low, bandwidth_high | 3 to 5 MHz | 4.12 to 4.19 | 3.72 to 3.77 | 3.70 to 3.70 | model, fitted to the blocks (extracted pumps) |
| peaking | ≤ 1.5 dB | 1.18 | 1.10 | 1.02 | model, fitted to the blocks (extracted pumps) |
| vco_phase_noise | ≤ -105 dBc/Hz | -106.9 | -107.5 | -108.1 | model, estimate from kicks and .noise |
| jitter | ≤ 1.5 ps rms | 0.70 | 0.99 | 0.53 | model, estimate from block noise (extracted pumps) |
| relock (at 125 °C) | ≤ 1.5 µs | 0.755 | 1.395 | 0.63 | model, fitted to the blocks (extracted pumps) |
| coldstart | ≤ 200 µs | 172.8 | 170.3 | 172.8 | model, RTL against the model |
| static_phase_error (worst of 10 samples) | ≤ 25 ps | 25.7, missed | 39.4, missed | 17.9 | pump, transistors (extracted pumps) |
| spur (worst of 10 samples) | ≤ -42 dBc (stretch -45) | -55.3 | -51.7 | -58.9 | pump, transistors (extracted pumps) |
| pump_offset (worst of vint 0.35, 0.6, 0.85 V) | ≤ 10 ps | 2.0 | 6.1 | 4.1 | charge, extracted pumps |
| pumps' area (LVS) | | 166,414 µm² (318 × 523 µm) | | | signoff/pumps.toml, drawn cell |
| divider (miscounts at 5.72 GHz) | 0 | 0 | 8, missed | 0 | div, transistors |
| duty | ≤ 3 % | 0.09 | 0.28 | 0.37 | out, transistors |
| edge | ≤ 60 ps | 37.4 | 56.6 | 25.4 | out, transistors |
| bias_startup | ≤ 5 µs | 0.82 | 0.92 | 0.75 | bias, transistors |
| lock_start | ≥ 50 ps | 58.0 | 57.7 | 56.0 | loop, settling run (extracted pumps) |
| lock_tt (tt), lock | ≤ 25 ps | 1.8 | 5.9 | 6.0 | loop, settling run (extracted pumps) |
| agreement | ≤ 20 % | 9.50 | 3.20 | 6.09 | loop, transistor run and model (extracted pumps) |
| power | ≤ 36 mW at tt | 14.6 | | | loop, transistor run (extracted pumps) |
| wake_agreement | ≤ 20 % at tt | 3.5 | | | wake, transistors (extracted pumps) and model |
| out_en after wake, first whole pulse at the spine | 1.5 µs | 1500.2 ns, 198.0 of 198.6 ps, 0 runts of 53 | | | wake, late run on transistors |
| logic_bench, logic_cases | 0 failures, ≥ 8 cases | 0 of 19 | | | logic, RTL against the model |
| reset_unknowns, reset_checked | 0 unknown, ≥ 20 checked | 0 of 30 | | | reset, RTL |
| setup_slow, hold_slow (ns) | ≥ 0 | 0.973, 0.268 | | | flow, routed CTRL with the flow's SPEF, 5% derate |
| setup_fast, hold_fast (ns) | ≥ 0 | 2.696, 0.111 | | | flow, as above |
| route_violations, derate | 0, ≥ 5 % | 0, 5.0 | | | flow |
| CTRL's area (cells) | | 48,368 µm² | | | flow |
| drift_low (own row) | ≥ 0.35 V | 0.460 | 0.426 | 0.480 | drift, transistors |
| drift_high (own row) | ≤ 0.85 V | 0.762 | 1.14, missed | 0.774 | drift, transistors |
| core_clock_runts (own row) | 0 of ≥ 60 | 0 of 74 | 0 of 74 | 0 of 74 | out, transistors |
| stop_runts (own row) | 0 | 0 of 3 stops | 0 of 3 stops | 0 of 3 stops | stop, transistors |
| reset_values (own row) | 0 | 0 | | | reset, RTL |
| loop_count (own row) | 25 | 25 | 25 | 25 | loop, transistor run (extracted pumps) |
| loop_sign (own row) | 1 | 1 | 1 | 1 | loop, transistor run (extracted pumps) |
| loop_tau (own row) | ≤ 10 % | not measured | not measured | not measured | loop, settling run and model (extracted pumps) |
| loop_iterations (own row) | ≤ 133000 | 110841 | 93707 | 122253 | loop, transistor run (extracted pumps) |
| loop_transfer (own row, higher of N = 25 and 26) | ≤ -3 dB at 5 MHz | -5.22 | -5.01 | -5.95 | loop, transfer runs (extracted pumps) |

The loop's gains are what the pumps deliver at the loop's own time scale. With the phase error held, CPP's
charge a cycle settles within about 12 cycles and CPI's within about 35, and the model bench counts cycles 35
and 36 at each of its two held errors: CPP delivers 179, 139 and 202 µA and CPI 454, 339 and 364 µA per second
of phase error at tt, slow and fast. Rp (18.8 kohm at tt) and Ci (42 pF) are sized on those gains, for a
bandwidth near 4 MHz with relock at slow inside its limit. The loop bench's transfer runs hold the transistor
loop to the same bound: its phase transfer at 5 MHz lies 1.0 to 1.2 dB below the model's at tt and fast and
within 0.12 dB of it at slow, so the transistor loop is never the wider of the two. The loop settles where
CPI's charge a cycle is zero, 1.6, -5.3 and 2.4 ps from aligned edges at tt, slow and fast by the model bench,
with CPP holding vprop a few millivolts below vcm. The model carries that zero point and CPP's current there.
Relock is counted to within 10 ps of aligned edges, so the -5.3 ps at slow makes that corner the longest
(1.395 µs). The settling run's tail holds no slow time constant that its scatter resolves to 5%, so loop_tau
is not measured.


Other figures of the same run:

| figure | tt | slow | fast | bench |
|---|---|---|---|---|
| band, icp and lock vint that calibration chose at N = 25 | 18, 5, 0.590 V | 19, 6, 0.543 V | 15, 5, 0.603 V | model |
| the same at N = 26 | 11, 6, 0.612 V | 13, 7, 0.593 V | 7, 5, 0.629 V | model |
| settling run: drift of the last 20 cycles (ps) | -0.06 | 0.01 | -0.03 | loop |
| the model's slow time constant (ns), which sizes the settling run (300 cycles at every corner) | 203 | 244 | 267 | loop |
| step halving, settling run and transistor run (ns) | 46.3, 40.3 | 54.3, 41.9 | 54.3, 46.2 | loop |
| Kvi, Kvp at the loop's band (MHz/V) | 177, 154 | 197, 153 | 166, 145 | loop |
| whole deck against the oscillator alone (MHz) | +2.7 | +1.3 | +4.3 | loop |
| phase transfer at 5 MHz on transistors and in the model, N = 25 and 26 (dB) | -5.57, -5.22; -4.34, -4.14 | -5.05, -5.01; -4.97, -4.89 | -6.01, -5.95; -5.02, -4.89 | loop |
| CPU of the loop bench (s): settling run, transistor run, transfer runs | 3325: 956, 884, 653 | 3351: 982, 579, 806 | 3640: 886, 910, 768 | loop |

### How the rows are made

The loop bench (`loop`) finds the band and vint for 5.0 GHz at N = 25 with the oscillator alone, moves vint
to the whole deck's lock point with the pumps off, and then makes two runs side by side. The settling run
keeps the PFD, both pumps, the filter and the bias as transistors, with a behavioural oscillator and divider
(`models/oscdiv.sp`) fitted to the same corner, and runs 300 reference cycles after a 60 ps step. The lock
rows read its last 10 cycles. The transistor run takes every block as transistors for 20 cycles after the
same step. It gives the count, the sign of the correction, the power and the step response that is compared
with the model. Its Newton iterations are the count that bounds its cost, since CPU seconds differ from
machine to machine. Once the transistor run ends, two transfer runs follow on the settling run's deck, one at
each N, in the band and at the icp that CTRL's cold start against the model keeps. ref's edges are moved by a
20 ps sine at 5 MHz, raised over its first period, and after another half period the transfer from ref's phase
to fb's is fitted over one whole period (100 reference cycles in all). Row loop_transfer holds the higher of
the two below -3 dB, which holds the transistor loop's bandwidth under 5 MHz.

The model bench (`model`) measures every block through the corner's models (bands, Kvi and Kvp, each pump's
current per icp code, the phase error at which CPI's charge a cycle is zero at the lock vint, CPP's current
there and each pump's charge per second of phase error, with the error held 36 cycles at each of two points so
that both pumps settle, the filter, the on-time, vint's leakage in hold, start-up, the divider's release
latency and the noise), then runs CTRL's RTL against the sampled loop model (`nitka/model.py`) for the cold
start and the band and icp that calibration chooses, and computes the loop rows at those codes. The phase
noise and jitter are estimates from simulated sensitivities and device noise, not transient noise runs. The
relock row reruns the bench at 125 °C at each corner.


The pump bench (`pump`) runs the PFD, both pumps, the filter and the bias with 10 fixed-seed mismatch samples
a corner. The charge bench (`charge`, in `signoff/pumps.toml`) takes the drawn pumps alone: it measures the
PFD's on-time into them with ref and fb aligned, then drives UP and DN through the PFD's own kit output
stages with pulses of that width, and finds the lead of UP that nulls CPI's charge per reference cycle at vint
0.35, 0.6 and 0.85 V. The logic bench (`logic`) closes CTRL around the model with the parameter sets in `tests/cases/`,
which `tools/params.py` wrote from model bench runs at tt, slow and fast (the CI run's model bench measured
the same sets, value for value), and runs 19 cases. The reset test
(`reset`) asserts reset in every state and checks every output bit.

The wake bench (`wake`, at tt) measures the blocks for the model and calibrates CTRL around it at N = 25, finds
the whole deck's lock point in the chosen band as the loop bench does, and lowers vint by the droop that the
hold leakage measured at 125 °C gives over 1 ms. It then runs every block as transistors with CTRL's RTL in
Icarus through d_cosim, started in STANDBY by its test wrapper (`tests/rtl/wake_wrap.sv`), from the fall of
standby_req through the oscillator's start, the divider's aligned release and 10 reference cycles, and
compares the phase errors of those cycles with the model started from the same state. A second, shorter run
starts CTRL late in LOCKING and gives out_en's rise, counted from the wake, and the first whole pulse at the
spine's far end. The release, start-up, out_en and pulse figures come from the transistors, the agreement
compares them with the model, and the settling after those cycles is the model's relock row.

The flow bench (`flow`) runs CTRL through the PDK's stock OpenROAD flow (`flow/ctrl.mk`, `flow/ctrl.sdc`,
`make flow`) with the slow and fast Liberty, and then times the routed design with the flow's extracted
parasitics, one corner loaded at a time, under the flow's 5% derate, which it reads back from the timer. It
counts the router's DRC, antenna and unrouted-net violations. The flow runs inside the bench, beside the
other benches.

A reset clears vco_en and out_en in the same instant, so the core clock stops with the oscillator rather than
at OUTDIV's retimed gate. The stop bench (`stop`) runs the oscillator with its buffers and the bias, OUTDIV,
OUTDRV and the spine, and drops both enables together at three phases a third of a core period apart. Every
pulse at the spine's far end that ends after the drop must be at least 90% of a half-period wide and reach 80%
of the supply, and the spine must then settle outside 20 to 80% of it.

The three plots below come from the tt runs of the CI run of 0650192 (`make plots`): the vco bench's tuning
curves, the loop bench's settling and transistor runs, and the model bench's phase noise by source.

![Tuning curves at tt](doc/tuning.png)

![Closed loop at tt](doc/lock.png)

![Phase noise by source at tt](doc/phase_noise.png)

The oscillator's estimate by source, with the tail filter as built (1.04 nH, resonant at 2f0) and detuned to
its first 0.6 nH, is drawn by `make filter-noise` (a run at tt outside CI, with the oscillator as
committed). The tuned filter lowers the pair's part by 4.5 dB at 1 MHz, and the mirror's flicker share at
1 MHz is 13.7% as built against 11.5% detuned, now that the mirror's gate is filtered:

![Oscillator phase noise by source at tt](doc/phase_noise_vco.png)

## Open items

The rows and parts that are not met yet stand in `signoff/pending`, each with its reason, its best figure and
the attempts made, and `.ci/run` prints that list at its end. As they stand:

| item | state |
|---|---|
| divider | 8 of 16 ratios miscount at 5.72 GHz at slow; four designs reached 3.2 to 5.6 GHz there, and a fifth, with cell 1's modulus registered, miscounted more; the specification fixes the chain of four 2/3 cells with a TSPC first cell |
| static_phase_error | 25.8 ps at tt and 39.5 ps at slow, from the kit flip-flops' mismatch and the pumps' own; phase flops of the project's own met 25 ps in every sample that ran but lowered CPP's charge gain and found no operating point in some samples |
| loop_tau | the settling run's tail holds no slow time constant that its scatter resolves to 5% (one standard error of the fit), so the row is not measured at any corner |
| wake offset | the wake agreement is met, but the oscillator woken from standby runs 8.3 MHz above the lock point that the open run trims vint to |
| drift_high | at slow the band chosen at 27 °C for 5.2 GHz needs vint above the window at -40 and 125 °C; of three attempts, a higher vvar with a steeper temperature term met the row at every corner but stopped the model bench's start-up run at fast, and is not merged |
| crossings, sweeps | at the crossings the divider misses at slow_cold and slow_bcs and the static error at slow_cold, slow_bcs and fast_hot (`doc/crossings.md`); the pump sweep's 100 samples at slow put 35 over 25 ps (`doc/sweeps.md`) |
| CI time | the whole CI took 79 minutes on 8 cores and 406 CPU-minutes in the run of 0650192, against the 30 minutes and 200 CPU-minutes aimed at; the loop bench takes 53 to 61 CPU-minutes a corner, the model bench with its 125 °C run about 20, the wake bench 47 and the pump bench 10 |

## Sign-off

The project is judged by `signoff`, a sign-off tool that this project needs and that the machine provides.
It runs every bench of `signoff/nitka.toml` at the typical, slow and fast corners and holds each figure to the
specification's limits, which `signoff/nitka.limits.toml` copies. `signoff/pumps.toml` judges the drawn
pumps alone: DRC, LVS, the extraction and the row pump_offset from the charge bench (`benches/charge.py`),
under `signoff/pumps.limits.toml`. Only `SIGNOFF PASS` on its last line is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, with its reason.

## Set-up and use

On a fresh machine with the PDK, ngspice and `signoff` installed, two commands do all of the set-up and the
work. The first installs what is missing and passes the tests, which include the whole sign-off, and the
second runs the closed loop on transistors at the typical corner:

```
.ci/run
make loop
```

`.ci/run` installs the system packages it uses with apt (Icarus Verilog, Verilator and Yosys only where the
machine has none), then runs `make test`. Make builds a Python environment under `build/venv` from
`requirements.txt` the first time it needs one. `make test` runs the unit tests, lints and synthesises CTRL,
runs `signoff run` on every configuration in `signoff/`, and prints the minutes of each bench, and `.ci/run`
then prints the open items. The run of 0650192 took 4722 s (79 minutes) on 8 cores and 406 CPU-minutes. It
ended SIGNOFF PASS for `pumps` and SIGNOFF FAIL for `nitka`, whose loop bench at slow failed on the transfer
run's lost start described above; every other row that failed is in `signoff/pending`. Other targets:


| target | what it does |
|---|---|
| `make loop` | the loop bench at `CORNER` (default tt): settling run, transistor run and transfer runs |
| `make model`, `make pump` | the model bench or the pump bench at `CORNER` |
| `make vco`, `make div`, `make out`, `make stop`, `make bias`, `make drift` | one block bench at `CORNER` |
| `make logic`, `make reset` | the logic bench and the reset test, in Icarus |
| `make rtl` | CTRL through Icarus, Verilator's lint and Yosys synthesis |
| `make layout` | the drawn pumps' GDS, its extraction and the merged netlist, under `build/layout` |
| `make layout-plot` | the picture of the drawn pumps in `doc/` |
| `make unit` | the unit tests of the measurement code and the model |
| `make test` | unit tests, `make rtl`, then `signoff run` on every configuration |
| `make params` | the logic bench's parameter sets from the last model bench runs at tt, slow and fast |
| `make plots RUN='CI run of 1a2b3c4'` | the PNG plots of this page from the last tt runs, naming the run |
| `make filter-noise` | the oscillator's phase noise by source with the filter as built and detuned, at tt |
| `make flow` | CTRL through the PDK's OpenROAD flow, into `build/flow` |
| `make wake` | the wake bench at tt |
| `make crossings` | each block's shortest bench at the four crossings of the specification's ranges, outside CI (`doc/crossings.md`) |
| `make sweep-settle`, `make sweep-pump` | the settling run from both ends of vint's window and the pump bench at 100 samples, outside CI (`doc/sweeps.md`) |
| `make datasheet RUN='CI run of 1a2b3c4'` | `doc/datasheet.md` from the last whole run of every configuration |
