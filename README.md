# NITKA

NITKA is the core-clock PLL of a many-core accelerator on IHP SG13G2. It multiplies a 200 MHz reference by
N = 25 or 26 in an LC oscillator at 5.0 or 5.2 GHz, and a divide-by-2 gives the 2.5 or 2.6 GHz clock of a
compute cluster on a 0.5 pF spine. The loop is an integer-N dual-path charge-pump PLL with a 3 to 5 MHz
bandwidth. The oscillator is a PMOS cross-coupled pair fed from a PMOS mirror through an LC filter resonant at
twice the oscillation frequency, so that the mirror's flicker noise does not up-convert.

Every analog block is a hand-written SPICE subcircuit on the PDK's devices in `blocks/`. The coils are pi
models in `models/coil.sp`, because the PDK has no inductor model, and they stay outside every block.

## Block diagram

```
ref 200M --+-----------------> PFD --up/dn--+--> CPP --> vprop -- Rp||Cp to vcm --+
           |                    ^           +--> CPI --> vint --- Ci, hold, preset -+
           |                    | fb 200M                                           v
           |               DIV (4 x 2/3) <-- BUFD <---------- VCO (LC, 2f0 filter, 5-bit bank)
           |                    |                                  |
           |                  DIV2 --> fb100 -+                   BUFO --> OUTDIV /2 (CML) --> OUTDRV --> spine 0.5 pF
           +----------> DIV2 --> clk100 ------+--> CTRL (100 MHz logic, not built yet)
BIAS: constant-gm core with start-up, V/R pump reference, vcm, preset levels and varactor bias
```

## Results

Every figure below comes from the schematic, since no block is drawn yet. Each was simulated by
`signoff sim signoff/nitka.toml BENCH --corner CORNER`, which runs the bench exactly as `signoff run` does,
and `.ci/run` on a clean clone of the same code gave the same figures (CPU times aside). The corners are tt
(1.20 V, 27 °C), slow (ss, 1.14 V, 125 °C) and fast (ff, 1.26 V, -40 °C). Figures that miss their limit are marked, and stand in `signoff/pending` with the reason.

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| band_low | ≤ 5.0 GHz | 4.666 | 4.652 | 4.652 | vco |
| band_high | ≥ 5.2 GHz | 5.612 | 5.735 | 5.469 | vco |
| band_overlap | ≥ 20 % | 66.3 | 61.2 | 67.0 | vco |
| divider (miscounts at 5.72 GHz) | 0 | 0 | 8, missed | 0 | div |
| duty | ≤ 3 % | 0.09 | 0.28 | 0.37 | out |
| edge | ≤ 60 ps | 37.4 | 56.6 | 25.4 | out |
| bias_startup | ≤ 5 µs | 0.82 | 0.92 | 0.75 | bias |
| lock_start | ≥ 50 ps | 58.8 | 58.9 | 58.7 | loop |
| lock_tt (tt), lock | ≤ 25 ps | 6.7 | 27.0, missed | 8.1 | loop |
| power | ≤ 36 mW at tt | 14.3 | 12.6 | 16.4 | loop |
| loop_cpu (own row) | ≤ 1800 s | 1587 | 1372 | 1718 | loop |
| drift_low (own row) | ≥ 0.35 V | 0.511 | 0.453 | 0.491 | drift |
| drift_high (own row) | ≤ 0.85 V | 0.856, missed | 0.724 | 0.775 | drift |
| core_clock_runts (own row) | 0 | 0 | 0 | 0 | out |

Other figures of the same runs:

| figure | tt | slow | fast | bench |
|---|---|---|---|---|
| band for 5.0 GHz, vint there | 19, 0.652 V | 20, 0.603 V | 16, 0.564 V | vco |
| Kvi, Kvp at that band (MHz/V) | 161, 151 | 156, 161 | 151, 131 | vco |
| largest drift at fixed band and vint between -40, 27 and 125 °C (MHz) | 18.7 | 20.1 | 17.8 | drift |
| divider release latency in the loop (ps) | 219 | 398 | 101 | loop |

The loop bench finds the band and vint for 5.0 GHz at N = 25 with the oscillator and bias alone, trims vint
in the whole deck with the pumps off, and then closes the loop on transistors with ref moved 60 ps ahead of
fb for 60 reference cycles. The end error is the largest phase error between ref and fb at the PFD's inputs
over the last 10 cycles. At tt the error halves in about 55 ns, which points to a closed-loop bandwidth
below the 3 MHz of row bandwidth_low; the loop model will measure it. The loop model, the pump bench with mismatch, the logic and the layout are not built
yet, so the bandwidth, noise, jitter, spur, static-error, relock and cold-start rows are open.

![Tuning curves at tt](doc/tuning.png)

![Closed loop at tt](doc/lock.png)

## Sign-off

The project is judged by `signoff`, a sign-off tool that this project needs and that the machine provides.
It runs every bench of `signoff/nitka.toml` at the typical, slow and fast corners and holds each figure to the
specification's limits, which `signoff/nitka.limits.toml` copies. Only `SIGNOFF PASS` on its last line is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, with its reason.

## Set-up and use

On a fresh machine with the PDK, ngspice and `signoff` installed, two commands do all of the set-up and the
work. The first installs what is missing and passes the tests, which include the whole sign-off, and the
second runs the closed loop on transistors at the typical corner:

```
.ci/run
make loop
```

`.ci/run` installs the system packages it uses with apt, then runs `make test`. Make builds a Python
environment under `build/venv` from `requirements.txt` the first time it needs one. `make test` runs the unit
tests and `signoff run` on every configuration in `signoff/`, prints the minutes of each bench, and `.ci/run`
then prints the open items. The last run took 29 minutes on 8 cores and 92 CPU-minutes, 77 of them in
the three closed loops. Other targets:

| target | what it does |
|---|---|
| `make loop` | closed loop on transistors at `CORNER` (default tt) |
| `make vco`, `make div`, `make out`, `make bias`, `make drift` | one block bench at `CORNER` |
| `make unit` | the unit tests of the measurement code |
| `make test` | unit tests, then `signoff run` on every configuration |
| `make plots` | the PNG plots of this page from the last tt runs |
