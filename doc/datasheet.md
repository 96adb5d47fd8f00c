# NITKA datasheet

NITKA is the core-clock PLL of a many-core accelerator on IHP SG13G2. It multiplies a 200 MHz reference by
N = 25 or 26 in an LC oscillator at 5.0 or 5.2 GHz and divides by two, so you get a 2.5 or 2.6 GHz core clock
on a 0.5 pF spine. The loop is an integer-N dual-path charge-pump PLL with a 3 to 5 MHz bandwidth. CTRL, the
logic on the reference divided by two, searches the band and calibrates the pump gain at start-up, detects
lock, and holds the band and the integral path through standby, so that the loop relocks within 1.5 us of a
wake. The supply is 1.2 V ±5% and the temperature range -40 to 125 °C.

## Ports

| port | dir | width | use |
|---|---|---|---|
| ref | in | 1 | 200 MHz reference |
| rst_n | in | 1 | asynchronous reset, active low |
| standby_req | in | 1 | standby request from the cluster, asynchronous |
| psel, penable, pwrite, paddr, pwdata | in | 1, 1, 1, 5, 8 | APB register port on clk100 |
| prdata, pready | out | 8, 1 | APB |
| spine | out | 1 | core clock, 2.5 or 2.6 GHz, into 0.5 pF |
| clk_valid | out | 1 | the core clock is valid |
| lock, cal_fail | out | 1 each | status |
| vdd, vss | supply | | 1.2 V ±5% |

The registers are listed in doc/ctrl.md.

## Rows

Every figure comes from the CI run of 0650192 (`signoff run` on each configuration). The corners are tt (1.20 V, 27 °C), slow (ss, 1.14 V, 125 °C), fast (ff, 1.26 V, -40 °C), and for the block benches the skewed sf (1.14 V, 125 °C) and fs (1.26 V, -40 °C). A row with mismatch samples gives the worst sample. The source names what made the figure: the schematic, the schematic with the extracted pumps, the model fitted to the blocks of the same corner in the same run, CTRL's RTL, or the routed logic. 'no value' marks a corner for which the run's values.csv holds no figure of the row; signoff/pending gives what was measured of such a row.

### nitka

| row | limit | tt | slow | fast | sf | fs | bench | source |
|---|---|---|---|---|---|---|---|---|
| band_low | ≤ 5 GHz | 4.647 | 4.641 | 4.633 | 4.656 | 4.615 | vco | schematic |
| band_high | ≥ 5.2 GHz | 5.592 | 5.738 | 5.435 | 5.602 | 5.547 | vco | schematic |
| band_overlap | ≥ 20 % | 61.37 | 50.76 | 68.81 | 58.01 | 61.76 | vco | schematic |
| bandwidth_low | ≥ 3 MHz | 4.119 | 3.719 | 3.699 |  |  | model | model, fitted to the blocks with the extracted pumps |
| bandwidth_high | ≤ 5 MHz | 4.193 | 3.769 | 3.7 |  |  | model | model, fitted to the blocks with the extracted pumps |
| peaking | ≤ 1.5 dB | 1.181 | 1.102 | 1.019 |  |  | model | model, fitted to the blocks with the extracted pumps |
| vco_phase_noise | ≤ -105 dBc/Hz | -106.9 | -107.5 | -108.1 |  |  | model | model, fitted to the blocks with the extracted pumps |
| jitter | ≤ 1.5 ps rms | 0.6998 | 0.9862 | 0.5323 |  |  | model | model, fitted to the blocks with the extracted pumps |
| relock | ≤ 1.5 us | 0.755 | 1.395 | 0.63 |  |  | model | model, fitted to the blocks with the extracted pumps |
| coldstart | ≤ 200 us | 172.8 | 170.3 | 172.8 |  |  | model | model, fitted to the blocks with the extracted pumps |
| static_phase_error | ≤ 25 ps | 25.68, missed | 39.44, missed | 17.93 |  |  | pump | schematic with the extracted pumps |
| spur | ≤ -42 dBc | -55.34 | -51.71 | -58.92 |  |  | pump | schematic with the extracted pumps |
| spur_stretch | ≤ -45 dBc, stretch | -55.34 | -51.71 | -58.92 |  |  | pump | schematic with the extracted pumps |
| divider | ≤ 0 | 0 | 8, missed | 0 | 0 | 8, missed | div | schematic |
| duty | ≤ 3 % | 0.08571 | 0.285 | 0.3652 | 1.628 | 1.044 | out | schematic |
| edge | ≤ 60 ps | 37.4 | 56.57 | 25.36 | 46.76 | 34.43 | out | schematic |
| bias_startup | ≤ 5 us | 0.8239 | 0.918 | 0.7513 | 0.8849 | 0.7922 | bias | schematic |
| lock_start | ≥ 50 ps | no value | no value | no value |  |  | loop | no value in the run |
| lock_tt | ≤ 25 ps | 1.809 |  |  |  |  | loop | schematic with the extracted pumps |
| lock | ≤ 25 ps | no value | no value | no value |  |  | loop | no value in the run |
| agreement | ≤ 20 % | no value | no value | no value |  |  | loop | no value in the run |
| power | ≤ 36 mW | 14.59 |  |  |  |  | loop | schematic with the extracted pumps |
| wake_agreement | ≤ 20 % | 3.53 |  |  |  |  | wake | schematic with the extracted pumps |
| logic_bench | ≤ 0 | 0 |  |  |  |  | logic | RTL in Icarus, against the model |
| logic_cases | ≥ 8 | 19 |  |  |  |  | logic | RTL in Icarus, against the model |
| reset_unknowns | ≤ 0 | 0 |  |  |  |  | reset | RTL in Icarus |
| reset_checked | ≥ 20 | 30 |  |  |  |  | reset | RTL in Icarus |
| setup_slow | ≥ 0 ns | 0.9729 |  |  |  |  | flow | routed logic, OpenROAD |
| hold_slow | ≥ 0 ns | 0.2678 |  |  |  |  | flow | routed logic, OpenROAD |
| setup_fast | ≥ 0 ns | 2.696 |  |  |  |  | flow | routed logic, OpenROAD |
| hold_fast | ≥ 0 ns | 0.1106 |  |  |  |  | flow | routed logic, OpenROAD |
| route_violations | ≤ 0 | 0 |  |  |  |  | flow | routed logic, OpenROAD |
| derate | ≥ 5 % | 5 |  |  |  |  | flow | routed logic, OpenROAD |
| drift_low | ≥ 0.35 V | 0.4597 | 0.4264 | 0.4799 | 0.4695 | 0.5709 | drift | schematic |
| drift_high | ≤ 0.85 V | 0.7622 | 1.14, missed | 0.7738 | 1.14, missed | 0.7127 | drift | schematic |
| core_clock_runts | ≤ 0 | 0 | 0 | 0 | 0 | 0 | out | schematic |
| core_clock_checked | ≥ 60 | 74 | 74 | 74 | 74 | 74 | out | schematic |
| stop_runts | ≤ 0 | 0 | 0 | 0 | 0 | 0 | stop | schematic |
| reset_values | ≤ 0 | 0 |  |  |  |  | reset | RTL in Icarus |
| loop_count | 25 | no value | no value | no value |  |  | loop | no value in the run |
| loop_sign | ≥ 1 | no value | no value | no value |  |  | loop | no value in the run |
| loop_tau | ≤ 10 % | no value | no value | no value |  |  | loop | no value in the run |
| loop_transfer | ≤ -3 dB | no value | no value | no value |  |  | loop | no value in the run |
| loop_iterations | ≤ 133000 | no value | no value | no value |  |  | loop | no value in the run |

### pumps

| row | limit | tt | slow | fast | bench | source |
|---|---|---|---|---|---|---|
| pump_offset | ≤ 10 ps | 2.01 | 6.135 | 4.137 | charge | extracted pumps |

## Area

The pumps' area is the drawn cell's, from LVS, and CTRL's is the routed core's. The other blocks are not drawn: their area is an estimate, their capacitor bodies plus their other devices' own areas scaled by the ratio of the drawn pumps' area to theirs. The coils stay outside every block and are not counted.

| block | area (µm²) | source |
|---|---|---|
| bias | 14,342 | estimate, capacitors and 5.1 times other devices |
| osc | 54,969 | estimate, capacitors and 5.1 times other devices |
| div | 647 | estimate, capacitors and 5.1 times other devices |
| pfd | 2,231 | estimate, capacitors and 5.1 times other devices |
| pumps | 166,414 | drawn, from LVS |
| lf | 28,425 | estimate, capacitors and 5.1 times other devices |
| div2 (two) | 589 | estimate, capacitors and 5.1 times other devices |
| outdiv | 1,272 | estimate, capacitors and 5.1 times other devices |
| outdrv | 844 | estimate, capacitors and 5.1 times other devices |
| CTRL | 47,557 | routed, from the flow |

## Plots

![Tuning curves at tt](tuning.png)
![Lock transient at tt](lock.png)
![Phase noise by source at tt](phase_noise.png)
![The drawn pumps](pumps_layout.png)

This page was written by tools/datasheet.py from the CI run of 0650192.
