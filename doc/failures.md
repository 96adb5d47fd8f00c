# Design failures

Each entry is a failure met while the blocks, the benches, the model and the logic were designed, with its
cause and the fix that was taken. They come from the benches at the corners named (tt, slow, fast), on the
schematic, and the logic's from the logic bench in Icarus.

## Oscillator and buffers

| failure | cause | fix |
|---|---|---|
| Lowest band ran at 7.38 GHz | tank capacitance underestimated | tank sized from measured capacitance (pair 184 um, varactors, bank, 28 fF fixed) |
| First BUFD reached only 1.04 V at 5.5 GHz at tt and stuck at slow | a fan-out-2 inverter takes 79 ps here, too slow at 5.7 GHz | input stage 4/10 um at fan-out 1, three stages |
| No oscillation within 40 ns at slow after enable | the tail was turned off by pulling the mirror gate to vdd through 10 kohm and 0.6 pF, which recovered slowly | mirror gate stays biased, a series switch in the tail turns it off |
| Tail fell to 2.8 mA at slow | the 100 um tail switch dropped 0.33 V with 0.8 V of gate drive | 400 um switch, mirror at L = 0.3 um |
| 1.71 V across BUFO's input PMOS during start-up | the tank started before the buffers' self-bias settled, so the AC-coupled gates went 0.5 V below ground | the tail turns on about 10 ns after en and off at once |
| 1.55 V across the pair at fast on turn-on | the tail device's charge kicked the mirror gate, 15% overshoot | 4 pF gate capacitor and a 100 fF charge-return capacitor |
| Band steps of 47 MHz at the upper-bit transitions | the LSB was 19% weak | low bits trimmed up by 17%, 7% and 2% |
| Kvi and Kvp read 20% low | the varactor gates re-settle for about 10 ns after a step | each level gets its own operating point, gate resistors cut to 10 kohm |
| Fine span at 5.0 GHz was 65 MHz | vint varactor too small | 42 um vint varactor with 315 fF coupling |
| Top band step at slow was 44 to 45 MHz | bank too large | bank reduced by 6% |
| False 1.7 V peak in the start-up bench | an initial condition rang the tank before enable | 0.05 fC kick every nanosecond instead |
| Oscillator moved 107 to 119 MHz from -40 to 125 C at fixed band and vint | the constant-gm ivco rises 1.9 times over temperature and the frequency follows the tank amplitude | 55 uA of ivco from a flat V/R loop and 45 uA from the core, vvar falling 0.64 mV/K from an rppd and rhigh divider |
| Phase noise from vvar about -103 dBc/Hz at 1 MHz (estimate) | the divider's thermal noise reaches both varactor pairs with only 1 pF of decoupling | 4.1 pF on vvar, about -110 dBc/Hz |
| At slow the band chosen at 27 C for 5.2 GHz needs vint of 1.14 V at -40 or 125 C (drift bench, schematic) | the band sits where its tuning curve flattens (Kvi near 54 MHz/V above 0.74 V), and the 20 to 22 MHz drift needs more than the flat top gives | not fixed; met at tt (0.762 V) and fast (0.774 V), and listed as unmet at slow |
| vvar raised from 0.70 to 0.81 vdd met drift_high (0.833 V at slow) with 17 mV to spare | the higher ratio cut vvar's fall to 0.46 mV/K while its pull on the tank rose to about 370 MHz/V, so 125 C sat 31 to 32 MHz below 27 C at slow | not kept |
| vvar at 0.82 vdd with rsil in the divider's top leg (0.776 V at slow) stopped the model bench's start-up run in band 5 at fast | not traced yet | not merged |
| A band choice weighted twice toward the faster band met drift_high at slow only by where 5.0 and 5.2 GHz fall among the bands | in the worst band position the rule needs about 33 MHz above vmid, and the curve gives about 20 MHz up to 0.85 V at slow | not kept |

## Oscillator noise

| failure | cause | fix |
|---|---|---|
| The tail filter did not rise at 2f0 | its small-signal resonance at the pair's balanced point (12 GHz with 0.6 nH) is not where the running oscillator's 2f0 swing at cs peaks | coil swept in the running oscillator, 1.04 nH, resonant at 10.06 to 10.18 GHz over the corners |
| The tail kicks read -0.47 mrad/fC against -0.60 from a steady current | the phase keeps moving for several nanoseconds after a kick, as the swing recovers, and a fixed read window missed that | each cycle's phase is fitted to a step and a decay at every kick |
| A kicked run showed 0.3 mrad of phase scatter against its reference | the reference had none of the kicks' PWL breakpoints, so its time steps differed | the reference carries the same kick sources at zero charge |
| The kicks' means moved 15% with the schedule, and the coils' and pair's low-frequency parts by several dB | one decay does not describe every slow mode | each sensitivity's mean is taken from steady currents into cs and outp, its shape from the kicks |
| Noise components with spaces in their names broke the raw-file reader | ngspice names r3_cmc components such as "nr1_body 1/f noise" | variable lines are split at tabs |
| A device's integrated noise repeated one component | ngspice's integrated noise plot is wrong for OSDI devices | the spectral plot is used, and the estimate fails unless the devices add up to the output within 2% |
| The phase-noise estimate gave -82 dBc/Hz at 1 MHz against the row's -105 | the oscillator moves about -100 MHz per mA of tail current, and the bias block's and mref's noise reached the tail through the 34:1 mirror, filtered only above 10 MHz by the 4 pF gate capacitor | a 0.6 Mohm rhigh and 30 pF of cap_cmim on mtail's gate put a pole near 7 kHz, bypassed while en is low so that the gate settles during BIAS |
| With the gate filtered the estimate stayed near -105.6 dBc/Hz at tt | mtail's own flicker noise is not filtered by the gate | mtail 1224u/0.9u and mref 36u/0.9u, same 34:1 ratio |
| A MOS capacitor on the filtered gate would move the tail by 7 to 14% | its gate leakage, 0.55 to 1 nA per pF, flows through the series resistor | cap_cmim for the 30 pF |
| A series resistor above about 1 Mohm shifts the gate by several mV | mtail's own gate leakage (2.6 nA at tt, 3.8 nA at fast) flows through it | 0.6 Mohm, which shifts it 0.6 to 1.9 mV, about 1% of tail current |
| The filtered gate dipped 21 mV for 4 ns at turn-on | the tail_on inverter, sized for 100 fF, lifted the 0.9 pF charge-return capacitor after mtail's channel had taken its charge | mon_p 16u and mon_n 2u, for a 10 to 12 mV dip of about 1 ns |
| The tail sensitivity's rms read 1.69 mrad/fC from eight kicks that all lay between -0.52 and -0.71 | the even node's kicks fell half a cycle apart, so they folded into four near pairs, and the fit put harmonics up to 6 through them | the even nodes' kicks are spread over half a cycle in the two halves in turn, and the fit order is capped by the distinct folded phases |
| The vvar divider's noise, -110 dBc/Hz at 1 MHz, led once the mirror was filtered | 38 kohm behind vvar with 5.1 pF | 12 pF on vvar in the oscillator: -117 dBc/Hz, and vvar settles to 0.1 mV in 7.7 us at slow |

## Bias

| failure | cause | fix |
|---|---|---|
| Ladder taps at 0 V | ladder switch driven by en instead of its inverse | gate moved to enb |
| Core ran at 175 uA instead of 100 | core resistor too short for the moderate-inversion point | lengthened to 26 um with cascodes |
| Pump reference 4% low | systematic offset of a one-stage op-amp with a mirror load | two-stage op-amp whose second stage copies the load |
| ivco moved 0.83% per 1% of supply | channel-length modulation in the core and the sinks | cascodes biased from a stack that copies the core device |
| First cascode halved the core current | diode connection above the cascode left 0.17 V on one core device | diode connection taken below the cascode |

## Divider, PFD and pumps

| failure | cause | fix |
|---|---|---|
| First divider counted 5.72 GHz only at fast, 4.5 GHz at tt and 3.2 GHz at slow | static cells 2 to 4 and a first cell with three stages in a half period, 383 MOSFETs | chain redrawn in TSPC, an E-TSPC first cell with two stages a half period, 163 MOSFETs |
| Cell 1 counted 38 to 39 for N = 25 at tt | x sagged through the evaluate device as y fell | clock device moved to the top of the y stack |
| w rose to 1.7 V | clock edge and swallow device coupled into it | clock device at the bottom of w's pull-down |
| N = 25 counted 26 at tt | the modulus from B2 through a NAND3 arrived after x's low half began | modulus taken as a clocked stage in cell 2 |
| N = 25 counted 21 and 25 alternately at fast | charge on the inner node of cell 3's ratioed stack was shared onto a floating x | program bit next to x, B at the source |
| out stuck at mid-supply at slow | a 1 um pull-down left out floating | 1.6 um pull-down |
| Cell 2 missed clock edges at slow above 4.8 GHz | A of cell 1 is high for about 130 ps there, and cell 1's y stack node was not precharged, so y drooped and A floated at 0.3 to 0.45 V | stack node precharged, cell 2's first clock inverter moved into cell 1 and skewed towards its rise |
| At slow the chain counts only up to 5.6 GHz, 8 of 16 ratios wrong at 5.72 GHz | the modulus loop (input edge, A of cell 1, two inverters, cell 2's clock, yb, s1, x of cell 1) takes about 350 ps and must close within two input periods | not fixed; four designs reached 3.2, 4.4, 4.8 and 5.6 GHz at slow, and a shorter loop needs another topology |
| A fifth divider, with cell 1's modulus registered on the rising edge of A and the swallow one cycle of A later, counted 0 at tt and fast but 14 to 16 of 16 ratios wrong at slow from 5.0 to 5.72 GHz, and right only at 4.6 GHz there | the register met its timing, but the swallow now held x low past the next edge until w cleared, which u did only to 0.6 to 0.7 V at 5.72 GHz; the register's clock buffer on A narrowed A's high phase after a swallow from 140 to 130 ps at slow, and cell 2 missed it | not kept; cell 1's recovery after a swallow and cell 2's shortest clock pulse also limit the chain near 5.6 GHz at slow |
| The fifth divider's register output, floating while A was low, rose to 1.5 V | the keeper's precharge coupled into it through the output PMOS | output taken through a static inverter |
| Clocking that register from A directly, or widening u's pull-up, stopped cell 1 at slow even without a swallow | each fF on A delays the fall of x, which already comes within a few ps of the next edge at 5.72 GHz | a clock buffer of its own, with the least load on A |
| PFD UP and DN widths differed by 23 ps at zero offset | RESET_B to Q of the kit flip-flop depends on its clock state, and fb's short pulse ended during reset | both inputs shaped into equal short clock pulses that end before reset |
| PFD on-time 0.52 ns at tt | three delay inverters and a heavily loaded Q | one inverter, Q drives one inv_2, 0.42 ns |
| -3.1 fC a cycle with the UP drivers fed from Q_N | Q_N and Q pulse widths differ inside the flop | every driver fed from Q |
| CPP UP/DN mismatch of 1% | replica switch fingers differed from the main switches | 0.5 um fingers on every switch |
| CPP replica loop oscillated at 90 to 125 MHz | two high-impedance nodes and the mirror poles | Miller compensation with a zero resistor |
| CPP slow ring of about 80 ns with the loop filter | the replica amplifier followed every vprop step | 0.8 MHz RC filter on its input, taken from the dump node |
| CPP +1.9 fC (18 ps) at zero offset | both switch pairs broke before making, at different thresholds | make-before-break local drivers |
| Skewed PFD drivers gave CPI a 12 to 17 ps UP/DN skew | CPI times its pulses from falling edges | identical PFD drivers, skew moved into CPP's own drivers |
| CPP current overshoot | 102 um2 of leg drains on the source node | shared-drain multi-finger legs |
| CPI N dump switch never turned on | its gate net was named gnd, which ngspice treats as global ground | net renamed |
| Disabled CPI preset driver leaked about 1 uA into vint | reverse conduction through its cascode and input pair | driver output on its own node behind a switch, parked at the dump node when idle |
| CPI dump buffer stuck with a collapsed fold node | top current equal to the tail current | top currents 1.3 times the tail |
| CPI -10 fC (23 ps) a cycle at zero offset | each switch followed a different PFD edge | identical paths for each switch pair |
| CPI random buffer offset became switch-node charge four times the current mismatch | single-stage dump buffer | two-stage Miller dump buffer |
| CPI hold leakage 74 pA | too little buffer gm, and the out-side PMOS junction conducts near zero bias | 20 uA buffer with an 80 um2 input pair, narrower out-side NMOS |
| CPI preset took 233 ns | large gates charged from a 25 uA branch at enable | always-on bias, series current switches, 47 uA bias diodes |
| Wide single-finger mirrors copied up to 2.6 times their ratio | kit current per um depends on finger width | every mirror uses one finger width of at most 15 um |
| The first compared ref edge found the PFD already running, about 5 ns before the first fb edge | en was retimed on one falling edge of ref, the same edge on which the divider arms | en retimed on the second falling edge, and cleared at once when low |
| A block's first line read as a current source | a bare title line in a subcircuit file is parsed as an element when the file is included | every block file starts with a comment line |
| The static phase error at the end of a pulse ran to -24 ps at slow without mismatch | the PFD's pass gates (PMOS 1.75 um) let up and dn fall 10 to 18 ps after upb and dnb rose, and the integral pump turned that into charge | pass-gate PMOS 2.7 um: within 7 ps at every corner without mismatch |
| Static phase error of 43.5, 63.1 and 32.9 ps in the worst of 10 samples at tt, slow and fast | the pass-gate timing above, and the kit flops' mismatch in the PFD, whose ref and fb paths differ by sigma 13, 19 and 10 ps against 3 ps in the budget | the pass gates (25.4, 41.4 and 18.3 ps in scratch runs); the flops' mismatch is open |
| The pump bench lost its operating point in two samples | an .ic on vint's 50 pF, with gmin stepping failing, and KLU, with which source stepping fails | vint set by a source through 100 kohm, source stepping first, and the default solver |
| The pump bench measured at vint 0.225 and 0.299 V where it set 0.35 and 0.85 V | vint was set through 1 Gohm, and the idle integral pump pulls its output by up to 2.5 nA | 100 kohm, and each run fails if vint sits more than 2 mV from its setting |
| The pump bench took 161 CPU-s a sample | each run spent 3 s parsing and 4 to 6 s in gmin stepping, and ran 5 cycles at reltol 1e-4 | one run for both vints, source stepping, reltol 1e-3, 3 cycles a vint: 32 to 59 s |
| A DC sweep of the pump codes did not converge or took 72 s | 32 operating points from scratch | code 0, each bit and code 15 simulated, the rest summed from the bits and checked at code 15 |
| The charge bench stopped with "a charge window lies outside the trace" | windows were made for the warm cycles too, and the first began before t = 0 | windows only around the measured cycles |
| Driven UP and DN reached the pumps 4 to 9 ps shorter than the PFD's on-time | the output stages' rise and fall delays differ | a short run at vint 0.6 V measures DN's width, the sources are widened by the difference, and every measured DN must lie within 2 ps of the on-time |
| The charge bench's zeros moved 0.3 to 0.5 ps at tt, and its offsets were squeezed by 3.6 ps in 20 at slow | ngspice's default reltol of 1e-3 | reltol 1e-4, since 1e-5 moves them by under 0.1 ps |
| The pump bench's first CI run read sample 10 at tt and fast from the wrong waveform | a vint that failed was rerun in the same folder and its waveform file overwrote the other vint's | a failed vint is rerun in a folder of its own |

## Drawn pumps

| failure | cause | fix |
|---|---|---|
| The capacitors' top plates were open in LVS | the cmim PCell's TopMetal1 sits 0.18 um inside the MIM on the larger capacitors, and the lead stopped at the MIM's edge | the lead overlaps the plate by 2 um |
| Off-grid shapes all over the cell | finger pitches summed as floats, and a resistor split into 19 pieces of 20.47 um | every coordinate snapped to 5 nm, and resistors split only into pieces of on-grid length |
| Gate contacts stuck 15 nm out of the poly strap | the strap spanned the gates, and contacts centred on the outer gates overhung it | the strap spans each contact by 0.15 um |
| Contacts 0.17 um apart and Metal1 notches at the guard rings' corners (Cnt.b) | abutted tap PCells | a 0.3 um gap filled with plain Activ, and one Metal1 bar a side |
| pSD slivers between PMOS units (pSD.b) | each unit's own implant, 0.4 um apart | one pSD box over each PMOS row |
| The first floor plan took 366,000 um2 | one device row a channel, capacitors beside the rows | rows side by side, capacitors over the rows, shared channels and spines among the rows: 139,000 um2 |
| The charge bench did not finish in 10 minutes on the extracted pumps | Magic extracts each finger as a transistor, 3350 against the schematic's 232 devices | the benches simulate the extraction with each device's parallel fingers merged (layout/merge.py): 288 devices, 90 CPU-s a corner |
| The model's pulse run lost its operating point on the extracted pumps at tt | the shorted dummies, whose four terminals are one net, left KLU with a singular matrix | the merge drops them, as LVS does |
| Integral pump offset of 17.1 ps at slow and 12.6 ps at fast on the first extracted layout, against 2.1 and 8.4 ps on the schematic | CPI's gate-drive twins (pgup and pgdump, ndn and ndnb, ngdn and ngdump) ran on adjacent tracks and spines with 20 to 36 fF between them, and they switch in opposite directions; ngdn and ngdump ran 182 um to switches at the far end of their level (with those nets' wiring taken out of the extraction, tt came back from 10.8 to 2.7 ps) | drive nets spaced like the quiet nets, the drivers in rows of their own beside each other, and the NMOS switches above the drivers: 8.5 ps at slow |
| The integral pump's offset was still 8.5 ps at slow at vint 0.35 V | the drivers' rail source stubs ran up to the rail track 0.29 um beside their drain stubs, 18 to 25 fF from each drive net to its rail | the drivers' rail sources tied by Metal1 to their row's ring: 6.7 ps |
| Metal2 spacing (M2.b) at a vdd track | a rising rail stub and a falling gate tie of the same net landed 0.205 um apart | stubs of one net within 0.45 um on a track are bridged on Metal2 |
| `make layout` failed when three copies ran it at once | the PDK's PCell library writes and removes a fixed file in /tmp | layout builds run one at a time |
| A layout fault that moved the DN NANDs away failed pump_offset on one layout and passed on the next | the offset moved with the twins' common load by under 3 ps | the fault unbalances the twins instead, which moves the zero by about 1 ps per fF at slow |
| On the extracted pumps the 20-cycle transistor run at tt no longer corrected a 60 ps step (59.8 ps left, against 11 ps on the schematic), and the agreement row read 84% | CPP's sink and source nodes carried 272 and 162 fF of wiring (76 fF of it between sink and dump), taking charge at every switch edge: CPP gave -3.7 fC a cycle at zero error and 62 uA of charge per second of error, against -0.4 fC and 85 uA on the schematic | each leg row beside its switch row, the strips of each of the two nets joined by a Metal3 bar over the row with one stub a row, and their tracks first in their channels: 49 and 46 fF, -0.5 fC and 73 uA |
| With the drivers placed below CPP's switch rows, the integral pump's offset rose to 8 to 11 ps at slow | the PFD outputs' tracks grew (dn to 29.6 fF, all four to 39 fF) | the drivers back on top of CPP, the gate drives reaching the switches by spines |
| The loop bench stopped at fast on the extracted pumps ("Transient op failed") | KLU finds no operating point of the whole deck there with the extracted devices (pre_layout=0), where the default solver's gmin and source stepping do; the same deck with the PDK's pre-layout devices converges on KLU | a deck whose operating point KLU can't find runs again on the default solver, about 1.8 times slower |
| A pump bench sample at slow stopped with "a charge window lies outside the trace" | the transient of one vint stopped at 40 fs (time step too small at an rppd piece's node) and left a short waveform, which the retry took as done | a vint is run again unless its waveform reaches the run's end |
| The model peaked by 1.85 dB at fast and its jitter estimate at slow rose to 1.60 ps on the extracted pumps | the drawn CPP delivers 0.66 to 0.75 of its held current per second of phase error, against 0.83 to 0.87 on the schematic | not fixed; Rp raised to 42 kohm made the jitter at slow 1.71 ps and was not kept |

## Core-clock path

| failure | cause | fix |
|---|---|---|
| OUTDIV never divided in transient | the circuit is exactly symmetric | the bench starts the master off balance |
| OUTDIV bias at a third of its current | 2/1 um bias PMOS starved | 4/0.5 um |
| Stacked tail CML failed at slow 5.72 GHz | the tail went into triode at the balance point | tail-less latch with AC-coupled clock devices |
| Far-end duty 44% at slow | CML swing fell to 0.35 V hot | 3.2 um loads and 5 um clock devices |
| Spine reached only 0.72 V | single fingers of 48 to 56 um gave 40% of their current | fingers of 4.2 um or less |
| Duty error grew from 6% to 17% through the driver at slow | fan-out 3.7 taper with slow inner edges | fan-out 2.6 or less |
| The enable gate moved in mid-pulse at slow | the gate latch took 150 ps and its clock buffer lagged | faster inverting latches, a four-latch chain, the gate latch clocked by the rails |

## Closed loop

| failure | cause | fix |
|---|---|---|
| The closed run at fast did not finish in the bench's 30 minutes | 1130 MOSFETs at about 5.7 CPU-s a simulated ns, 3.75 Newton iterations at each 4 ps point | the divider was cut from 383 to 168 MOSFETs, and the closed run then took 25 to 28 CPU-minutes a corner |
| The loop would start about 5 MHz below the preset | trapezoidal integration at 4 ps runs the tank 0.1% slower than at 2 ps | the preset is measured with the loop's own time step |
| At tt the error passed through zero and held -60 to -75 ps for 300 ns | the preset was found at vprop = vdd/2, but vprop rests at 0.577 V in the loop, and the whole deck's loads moved the tank a further 6 MHz; the proportional path held that offset with a phase error that the integral path removes with its 300 ns time constant | the preset is searched at vprop = vcm, then vint is trimmed in the whole deck with the pumps off |
| At tt the error settled towards -31 ps | the divider's output rose in 90 ps (20 to 80%), three times slower than ref, so the PFD's fb path ran 32 ps behind its ref path (464 against 432 ps to dnb and upb) | a two-inverter driver on the divider output |
| The closed run at slow stopped with a time step of 5e-24 s, twice | ngspice cut the step to nothing at a breakpoint of the ref source; rounding the breakpoints to 1 ps did not help | breakpoints within 0.1 ps of a time point are dropped (minbreak), which gear integration would also have cured |
| The transistor loop's step halved in about 50 ns at tt, where Kvp Ip Rp / N gives 38 ns | the tank's start pulls vprop up about 26 mV, which decays through Rp in about 10 ns; the trim took the pull into its frequency and the closed run started vprop at vcm, so the pull's decay acted against the correction | the open run measures the pull and the closed run starts vprop that much below vcm, with the trim referred to vprop = vcm (halving 38.1 ns at tt) |
| The model's proportional gain was 19% high | it took CPP's held current (102 uA), where a 0.41 ns pulse delivers 85 uA per second of width | the model takes each pump's charge per second of phase error, measured through the PFD, and every capacitance measured on vprop (0.354 pF, 0.19 pF of it the oscillator's) |
| The model peaked by 1.7 dB at fast | CPP delivers 0.83 to 0.87 of its held current per second of error at tt and slow, so the loop's damping fell short, and calibration scales both pumps together | Rp raised from 30 to 36 kohm: 1.35 dB at fast |
| Kvp read 204 MHz/V at tt, where it is 153 | one ramp of vprop compared frequencies 15 ns apart, and the oscillator was still settling | Kvp from separate runs at vcm +- 50 mV, each from its own operating point |
| The transistor run started 12 ps off its 60 ps step | moving vint to the lock point changes the tank's frequency from time 0, which moves the first fb edge | the compared ref edges are scaled by the open run's mean frequency over the target |
| At slow the trim left the transistor run 3.0 MHz low | a straight line through the local Kvi (54 MHz/V at 0.74 V) moved vint 77 mV where the band is steeper | a parabola through three points, refitted about the new point when it moves more than 30 mV |
| The closed loop settled at -28 ps at slow (-16 ps at tt), 3 ps past row lock | the divider's fb edge (60 ps at slow, 20 to 80%) was twice as slow as ref's 30 ps, and the PFD's input gates switch about 0.6 ps later for each ps of edge, so its fb path ran 18 ps behind its ref path | a four-stage tapered fb driver (33 ps at slow): the settling run at slow then ends at 13.2 ps |
| The settling run cost 735 to 1184 CPU-s, over the 8 CPU-minutes planned | about 200 time points a reference cycle, nearly all at the ref and fb edges of the transistor PFD and pumps | not fixed; it runs beside the transistor run and sets the bench's wall time |
| The model bench stopped at tt with Rp slipped ("only 994 fb edges in 1000 cycles") | the relock treated a slipped cycle as an error of the bench | a relock that slips or never comes within 10 ps raises its own error, and the bench prints the run's length (5 us) as relock_us |

## Logic

| failure | cause | fix |
|---|---|---|
| With standby_req held from reset, clk_valid was high for one 10 ns cycle before STANDBY | the core-clock enable was set from the next state alone | on entering LOCKED the enable rises only when no standby request is pending |
| The write-of-N case found out_en's rise at the first lock | the bench looked for rises from the cycle of lock itself | it looks from the START that the write caused |
| vco_en's fall in standby was checked too early | the bench checked before it had read the next cycle | it waits two cycles |
| A read of ERRORS saw its own clear | prdata was sampled after the edge that ends the APB access | prdata is sampled 1 ns after penable rises |
| The slipping-loop case dropped lock in a transient and misread the slip rate (-22 MHz against -6 MHz) | a 5 MHz step of drift put the loop beyond its reach at once, and the plant's sampled frequency is not the divider's edge rate | drift fast, then 0.5 MHz a window, and count divider edges per window |

## Logic flow

| failure | cause | fix |
|---|---|---|
| CTRL's detailed routing took 17 of the flow's 21 CPU-minutes | at 40% utilisation the router's first pass left 1222 Metal2 spacing and short violations between neighbouring pins | 35% utilisation and placement density 0.45 (924 CPU-s in the router); still about twice the plan's share, listed |
| The flow bench read the fast corner's early derate as 4.999% | the timer's 6-digit reports round a 0.17 ns removal path | the derate is rounded to 0.01% |
| The flow bench failed when given a relative flow folder | openroad runs in its own work folder | the path is resolved first |
| The flow bench gave no figure in the CI run of da60491, where `signoff sim` of the bench alone had given every figure | under `make test` the kit's flow makefile inherited the sign-off's parallel job server and asked for the floorplan's and global route's .sdc files, which no rule makes, before the steps that write them had run | the kit's makefile runs with -j1; `make -k -j3 flow` and the CI run of c455e0f then ran the flow through |

## Crossings and faults

| failure | cause | fix |
|---|---|---|
| Six of eight candidate faults on the output path stopped the out bench at one corner ("far end of the spine does not toggle") | its 20 to 80% measurements counted edges from a fixed 5 ns, and an edge of the spine's far end lay within 18 to 45 ps of it, so a small shift paired one edge's 20% point with the next edge's 80% point | each edge is counted from a mid-swing crossing of the opposite edge; the same figures at tt, slow and fast |
| The pump bench gave no figure at fast_hot (crossings) | the idle integral pump sinks about 63 nA from vint at ff, 125 °C and 1.14 V, so the bench's 100 kohm setting of vint misses 0.35 V by 6.4 mV | not fixed, listed |
| The settling deck from vint 0.85 V at slow started at 0.511 V (longer sweeps) | on KLU, ngspice's operating point dropped the .ic on vint with no warning, where 0.35 and 0.70 V held | the sweep's settling decks run on the default solver, which holds it, and a run whose vint does not start within 5 mV of its setting fails |
| Pump bench sample 2 found no operating point at slow_cold and fast_wcs (crossings) | the operating point stalls at the bias block's enable inverter at -40 °C | not fixed, listed |

## Wake

| failure | cause | fix |
|---|---|---|
| Every CTRL output read 0 in the wake deck's operating point, so BIAS started off and the hold switch open | d_cosim's outputs are 0 until the co-simulation runs | the test wrapper inverts every output that starts high, and the deck restores it with a kit inverter |
| The wake deck took twice the time points of the loop bench's deck | ngspice lowers trtol to 1 in any deck with XSPICE devices | `set xtrtol=7`; the late run fell from 1321 to 758 CPU-s with its pulses within 0.2 ps |
| wake_agreement read 36.8% at tt in the bench's first run | the oscillator woken from standby runs 8 to 12 MHz above the lock point that the open run trimmed vint to, against -0.2 MHz in the model, and the gap counts against a first error of 242 ps | with trtol at 7 and the wake timed from the nominal clk100 period the first error read 367 ps and the agreement 11.2% (CI run of da60491); the offset is listed |

## Loop damping and PFD attempts

| failure | cause | fix |
|---|---|---|
| The model's jitter estimate at slow was 1.60 ps on the extracted pumps, and 1.71 ps with Rp at 42 kohm; its peaking at fast was 1.85 dB | CPP's noise set 1.55 ps of it, 86% from its replica branch, and it grows in the loop with Rp; the drawn CPP delivers 0.66 to 0.75 of its held current per second of phase error, which lowers the damping | CPP's reference raised from 25 to 44 uA and Rp cut from 36 to 24.7 kohm: 0.90, 1.19 and 0.66 ps and 0.79, 0.82 and 1.18 dB at tt, slow and fast (`signoff sim` of the model bench at each corner); kept |
| The pump bench lost mismatch samples at slow, one with CPP's reference at 44 uA and samples 2 and 10 with the committed design in the CI run of da60491 | the transient's first step from a 4 ps print step stopped at 40 fs (time step too small), which voids the sample even when the rerun with gmin stepping succeeds; with gmin stepping first the stop moved to another sample | the pump transient starts from a 1 ps print step, which ran those samples through |
| CPP's code 15 at slow fell 2.3% short of its bits' sum with its reference at 50 uA | the top source legs lose headroom at 240 uA | 44 uA, 1.37% short |
| Phase flops of the project's own met the static phase error but the model's bandwidth at tt fell to 2.90 to 3.09 MHz | the drawn CPP delivered 63 uA per second of phase error against 72.5 uA with the kit flops, with the on-time restored to 434 ps as well; not traced | not kept |
| A phase flop that drove the output stage from its inner node could not be measured by the charge bench | the charge bench drives each output stage from qup and qdn | the flop's true output drives an inverter in place of the kit inverter |

## Loop model against the transistors

| failure | cause | fix |
|---|---|---|
| The model's step response missed the transistor run by 20.07% at fast (CI run of c455e0f) | the model held UP and DN matched, while the loop settles where CPI's charge is zero (+5.9 ps at fast) with CPP holding vprop 6 mV below vcm, so vint moves and the transistor response does not undershoot | the model bench measures CPI's zero point and CPP's current there at the lock vint, and the model carries them as steady pump currents: 8.8% at fast, recomputed from that run's transistor waveforms |
| The zero point measured with kit inverters driving the PFD lay 4 to 5 ps below the loop's static error | the PFD's timing depends on its input edges | ref from a 100 ohm source and fb through the divider's own output stages, as in the IP |
| loop_tau read 16.5% and 24.1% at tt and slow | the tail's slow mode is no larger than its 0.5 to 1 ps scatter, so the fitted time constant is known only to 36% and 22% | the fit reports no time constant above a 5% standard error; not closed |
| The pumps' local gain near lock pushed the model's bandwidth past 5 MHz at fast | near lock the drawn pumps give up to 27% more charge per ps than the plus and minus 30 ps measurement, and CPI is still creeping after 24 cycles | not kept |
| The transistor loop's phase transfer at 5 MHz read -3.05 and -2.95 dB at slow (N = 25 and 26), a bandwidth near 5 MHz, where the model gave 4.2 MHz (loop bench at slow, schematic with the extracted pumps) | the model's pump gains came from the second cycle after a change of the phase error, where CPP delivers 0.74 and 0.83 (tt, slow) and CPI 0.67 and 0.96 of what they deliver with the error held, while the loop's bandwidth is a 40-cycle period | the gains come from the zero-point run with each error held 36 cycles, Rp went from 24.7 to 18.8 kohm, and the loop bench measures the transfer at 5 MHz at every corner (row loop_transfer) |
| With Rp at 18.8 kohm the model put relock at slow at 1.515 us (N = 26), over its limit | the relock ends on the slow integral mode, which a lower Rp slows and which a larger Rp speeds only a little (1.48 us at 24.8 kohm) | Ci from 50 to 42 pF, which raises the integral gain |
