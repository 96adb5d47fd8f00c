# Crossings

The three sign-off corners pair slow transistors with the hot end, the low supply and slow passives, and fast
transistors with the cold end, the high supply and fast passives. The specification's ranges (1.2 V ±5%, -40
to 125 °C) allow other combinations. Before the corners count as closed, each block's shortest bench is run
once, outside CI, at the four crossings below.

| crossing | process | supply | temperature | res and cap |
|---|---|---|---|---|
| slow_cold | ss | 1.14 V | -40 °C | wcs |
| fast_hot | ff | 1.14 V | 125 °C | bcs |
| fast_wcs | ff | 1.26 V | -40 °C | wcs |
| slow_bcs | ss | 1.14 V | 125 °C | bcs |

The last two keep the supply and temperature of the fast and slow corners and swap their passives. The hbt
model follows res and cap, and no block contains a bipolar device.

## Running the crossings

You run every crossing with `make crossings`. It takes the benches below one after the other, each at the four
crossings, with up to `CROSSING_CORES` simulations at once (3 unless you set it). The crossings are defined in
`crossings/corners.toml`, and `crossings/nitka.toml` and `crossings/pumps.toml` include the sign-off
configurations with them, so the benches, cells and rows are those that CI runs. They sit outside `signoff/`,
so the sign-off never picks them up. Each bench leaves its table in `build/crossings/BENCH/spec/table.md`. A
bench that crashes or misses a row does not stop the others, and make fails at the end if any did. The charge
bench reads the merged extraction of the pumps, which `make layout` builds. On 2 cores the run took about 75
minutes, 50 of them in the pump bench.

| block | bench | netlist |
|---|---|---|
| oscillator, BUFD and BUFO, with the bias | vco | schematic |
| divider chain | div | schematic |
| OUTDIV, OUTDRV and the spine | out | schematic |
| bias | bias | schematic |
| PFD, both pumps and the loop filter | pump, 10 mismatch samples | extracted pumps, other blocks schematic |
| the drawn pumps alone | charge | extracted |

The vco bench serves the oscillator rather than the drift bench, because the drift bench sets its own
temperatures (-40, 27 and 125 °C) in place of the corner's. The pump bench runs its 10 fixed-seed mismatch
samples, since `--samples 0` leaves out both of its rows.

## Results

Every figure below comes from one run of `make crossings` on a copy of commit e6dea0a, whose blocks are those
of the CI run of c455e0f, except the pump bench at fast_hot. That crossing ran again with
`signoff sim crossings/nitka.toml pump --corner fast_hot` on commit a1dc8b3, once the pump bench set vint
through 10 kohm (see below). The vco, div, out, bias and charge figures equal those of the first crossings
run (commit da150c3) to the digits shown. Figures that miss their limit are marked.

| row | limit | slow_cold | fast_hot | fast_wcs | slow_bcs | bench, source |
|---|---|---|---|---|---|---|
| band_low | ≤ 5.0 GHz | 4.603 | 4.701 | 4.427 | 4.878 | vco, schematic |
| band_high | ≥ 5.2 GHz | 5.618 | 5.557 | 5.364 | 5.806 | vco, schematic |
| band_overlap | ≥ 20 % | 45.7 | 67.5 | 63.9 | 49.8 | vco, schematic |
| divider (miscounts at 5.72 GHz) | 0 | 8, missed | 0 | 0 | 9, missed | div, schematic |
| duty | ≤ 3 % | 0.58 | 0.57 | 0.89 | 0.27 | out, schematic |
| edge | ≤ 60 ps | 49.3 | 35.5 | 29.2 | 48.9 | out, schematic |
| core_clock_runts | 0 of ≥ 60 | 0 of 74 | 0 of 74 | 0 of 74 | 0 of 74 | out, schematic |
| bias_startup | ≤ 5 µs | 0.85 | 0.87 | 0.84 | 0.94 | bias, schematic |
| static_phase_error (worst of 10 samples) | ≤ 25 ps | 45.3, missed | 27.7, missed | 20.0 | 37.0, missed | pump, extracted pumps |
| spur (worst of 10 samples) | ≤ -42 dBc | -51.5 | -56.5 | -59.8 | -50.7 | pump, extracted pumps |
| pump_offset | ≤ 10 ps | 9.67 | 2.96 | 4.19 | 6.16 | charge, extracted pumps |

Other figures of the same run:

| figure | slow_cold | fast_hot | fast_wcs | slow_bcs | bench |
|---|---|---|---|---|---|
| band for 5.0 GHz, vint there (V) | 17, 0.552 | 19, 0.533 | 10, 0.651 | 27, 0.515 | vco |
| highest voltage on an oscillator device (V) | 1.359 | 1.201 | 1.396 | 1.219 | vco |
| oscillator start-up (ns) | 17.3 | 11.3 | 14.7 | 12.6 | vco |
| CPI's UP and DN current alone at vint 0.6 V (µA) | 366, 305 | 412, 406 | 421, 413 | 381, 375 | charge |

## What broke

The divider miscounts at slow_cold (8 of 16 ratios) and slow_bcs (9) with its 5.72 GHz input, as it does at
the slow corner (8). Neither the cold end nor the fast passives cure the chain's speed at ss and 1.14 V, and
the row stands in the open items as divider. Its release latency reads -445 ps at slow_cold, because the first
edge already came before 16 input cycles had passed.

The static phase error misses at slow_cold (45.3 ps), slow_bcs (37.0 ps) and fast_hot (27.7 ps, one sample of
10), as it does at the slow corner, where the open items trace it to the mismatch of the PFD's flip-flops and
the pumps. The spur is 3 to 4 dB higher than in the first crossings run at every crossing, as at the
sign-off corners, since CPP's reference rose from 25 to 44 µA between the two runs.

In the first crossings run the pump bench measured no sample at fast_hot. It set vint through 100 kohm, and at
ff, 125 °C and 1.14 V the idle integral pump sinks 61 to 65 nA from vint at 0.35 V and 80 to 85 nA at 0.85 V,
so vint sat at 0.343 to 0.344 V against 0.350 V, outside the bench's 2 mV tolerance. The bench now sets vint
through 10 kohm, which holds it within 0.9 mV there, and the resistor's current does not pass the meter on
which the charge is read. In lock that current costs under 1 ps of static phase error. In hold the pumps are
off, and the model bench's relock run at ff and 125 °C reads -23.6 pA into vint (CI run of c455e0f).

In the first crossings run, mismatch sample 2 found no operating point at slow_cold and fast_wcs. In this run
every sample at every crossing ran.

The charge bench meets pump_offset at slow_cold by 0.33 ps. There CPI's DN current alone at vint 0.6 V is 17%
below UP, while at the other crossings the two agree within 3%.
