# CTRL, the control logic

CTRL is the module `ctrl` in `rtl/ctrl.sv`, synthesisable SystemVerilog on clk100, the reference divided by
two. It sequences start-up, searches the oscillator band, calibrates the pump gain, detects lock and loss of
lock, runs standby and wake, and holds an APB register block. Every output to the analog blocks is a flop,
set from the next state, so that no decode glitch reaches them.

## Clocks and reset

rst_n is asserted asynchronously and released through a two-flop synchroniser on clk100. Every flop of CTRL
is reset asynchronously, so every output is defined as soon as rst_n falls, even with clk100 stopped. After the
release, CTRL leaves RESET on the third clk100 edge. Note that a reset stops out_en and vco_en in the same
instant, unlike standby, which stops vco_en a cycle later. clk_valid falls in that instant too, so the cluster
must treat the core clock as invalid from the assertion of rst_n, whatever the spine does while the oscillator
stops.

standby_req is asynchronous and passes through its own two-flop synchroniser.

## Counting

A free-running 12-bit Gray counter runs on fb100 and a two-flop synchroniser brings it into clk100, where it
is converted to binary. Every window is the difference of two samples of that count, taken exactly the
window's length apart, so a window never waits for fb100 and a standby can't leave a stale partial count.
Window counts are modulo 4096. The Gray counter is reset by rst_n directly, which is safe because div_run is
low from reset, and DIV2 holds fb100 low while it is.

If the count does not move for 32 clk100 cycles while div_run is high, fb100 has stopped. In SEARCH and GAIN
this is a calibration failure (FAIL), and in LOCKING and LOCKED it restarts the loop through START.

## States

The state register is `state`, of type `state_t`. The timing counter of a state and of each step within it
is `step_timer`.

| state | code | bias_en | vco_en | div_run | pump_en | hold | preset | leaves when |
|---|---|---|---|---|---|---|---|---|
| RESET | 0 | 0 | 0 | 0 | 0 | 1 | free | reset released: BIAS |
| BIAS | 1 | 1 | 0 | 0 | 0 | 1 | free | 800 cycles (8 us): START |
| START | 2 | 1 | 1 | 0 | 0 | 1 | vmid | 16 cycles: SEARCH |
| SEARCH | 3 | 1 | 1 | 1 | 0 | 1 | vmid | band found: GAIN, or CLOSE when gain calibration is off. No band brackets the target, or fb100 stopped: FAIL |
| GAIN | 4 | 1 | 1 | 1 | 0 | 1 | vlo, vhi, then vmid | icp chosen and vint back at vmid: CLOSE. fb100 stopped: FAIL |
| CLOSE | 5 | 1 | 1 | 0 | 0 | 0 | free | 1 cycle: LOCKING |
| LOCKING | 6 | 1 | 1 | 1 | 1 | 0 | free | lock: LOCKED. 64 windows without lock, fb100 stopped, or a restart: START |
| LOCKED | 7 | 1 | 1 | 1 | 1 | 0 | free | loss of lock, fb100 stopped, or a restart: START. Standby request: STANDBY |
| STANDBY | 8 | 1 | 1 in the first cycle, then 0 | 0 | 0 | 1 | free | standby_req released: WAKE |
| WAKE | 9 | 1 | 1 | 0 | 0 | 1 | free | 16 cycles: LOCKING |
| FAIL | 10 | 1 | 0 | 0 | 0 | 1 | free | a restart: START |

lock is high in LOCKED only, and cal_fail in FAIL only. A restart is a write that the register block takes
and that changes the loop's configuration (see Registers). Every restart, loss of lock and LOCKING time-out
passes through START, which turns the pumps off, holds vint at vmid and keeps the divider held, so that the
proportional path can't hold the loop while SEARCH and GAIN count.

In CLOSE the divider is held for exactly one cycle, after running through SEARCH and GAIN, and LOCKING then
raises div_run and pump_en on the same edge. DIV arms on the next falling edge of ref and releases on the
rising edge after it, and the PFD takes pump_en on the falling edge after that, so the first compared edges
are aligned. WAKE ends with the same release.

## Band search

Band 0 is the fastest band, and a higher code lowers the frequency. Each step of SEARCH waits 32 cycles for
the band to settle and then counts fb100 over a window. The target is one fb100 cycle per clk100 cycle, which
is the oscillator at N times the reference for either N.

1. A binary search sets the band bits from bit 4 down, one 512-cycle window each. A bit is kept when its
   band counts more than 512, so the search ends on c, the slowest band that still runs fast.
2. Bands c and c + 1 are counted over 2048-cycle windows each. The target is bracketed if band c counts at
   least 2044 and band c + 1 at most 2052, a slack of one count of the 512-cycle windows. The band nearer
   to 2048 is kept, band c on a tie.

SEARCH fails if c is 31 or the two bands do not bracket the target. With the band override on, SEARCH takes
the override band at once and counts nothing.

## Gain calibration

GAIN presets vint to vlo (0.35 V) and counts a 4096-cycle window, then presets it to vhi (0.85 V) and counts
another. D is the second count less the first. CTRL then tries every icp code c from 0 to 15, one a cycle,
and keeps the one that gives the smallest |D·(10 + c) − target|, the lower code on a tie. The target resets
to 1037, the product for K = 0.95 at the design point (D = 65.5 for Kvi = 160 MHz/V over 0.5 V, and
10 + c = 16.67 for Ip = 100 uA). The pumps scale as about 0.06·(10 + c), so icp 7 is the nominal current.
GAIN ends by presetting vint to vmid again for 48 cycles, of which the icp search takes the first 16, before
CLOSE releases it.

With gain calibration off, GAIN is skipped and icp takes the value of ICP_MANUAL as SEARCH ends.

## Lock detection

LOCKING and LOCKED count fb100 over 256-cycle windows that follow each other without a gap. The running phase
count is the sum over windows of each window's count less 256, and it starts at 0 as LOCKING is entered. One
count a window is 19.5 MHz at the oscillator, but any steady error keeps moving the running count, so a loop
that slips cycles loses lock however small its frequency error.

Lock is declared after 4 consecutive windows in which the running count stays within 1 of its value at the
start of those windows. A window that leaves that range starts the four again from its own value. LOCKING
gives up after 64 windows without lock. In LOCKED, lock is lost when the running count moves by more than 2
from its value at lock. In lock fb100 and clk100 have nearly coincident edges, so a window can read one count
high or low. These tolerances allow for that. They also let a loop that is off by less than about two counts
in four windows (0.2%, 10 MHz at the oscillator) be declared locked. It then loses lock within a few windows,
once its running count has moved by 3.

After a wake the first window of LOCKING is discarded, and it counts towards neither lock nor the time-out.

## Core clock enable

out_en and clk_valid are driven from one flop and are always equal. They are low from reset, through every
calibration and until the first lock after it, so the cores never see a search band. They rise on the edge
that enters LOCKED, or a fixed time after a wake (see Standby and wake), and fall on the edge that leaves
LOCKED or LOCKING. If a standby request is already pending as LOCKED is entered, they stay low, because
STANDBY follows on the next edge and the cluster would otherwise see clk_valid for a single cycle. OUTDIV
retimes out_en on the core clock itself, so the spine stops low and restarts with whole pulses.

## Standby and wake

Standby is taken only from LOCKED. A request in any other state waits, and is taken once LOCKED is reached,
so that a wake never starts from an unlocked vint. On the edge that enters STANDBY, out_en, clk_valid, lock
and pump_en fall, div_run falls, and hold rises. vco_en falls one cycle later. The band and icp codes and
vint on Ci are kept, and the bias stays on.

The wake cycle starts at the clk100 edge where the synchronised standby_req falls, which is the second edge
after standby_req itself falls. WAKE is entered on the next edge. It turns the oscillator on and waits 16
cycles, and LOCKING then releases the divider with the pumps and opens the hold. out_en and clk_valid rise
exactly 150 cycles (1.5 us) after the wake cycle, before LOCKING has judged its first window. If LOCKING later
gives up or sees fb100 stop, they fall with the restart.

## Ports

| port | dir | width | use |
|---|---|---|---|
| clk100 | in | 1 | clock from DIV2(ref) |
| rst_n | in | 1 | asynchronous reset, active low |
| fb100 | in | 1 | feedback divided by 2, counted in its own domain |
| standby_req | in | 1 | standby request from the cluster, asynchronous |
| psel, penable, pwrite | in | 1 each | APB control |
| paddr | in | 5 | APB address |
| pwdata | in | 8 | APB write data |
| prdata | out | 8 | APB read data, 0 unless a read is selected |
| pready | out | 1 | always high, no wait states |
| band | out | 5 | oscillator band, 0 the fastest |
| icp | out | 4 | pump code, both pumps scaled by about 0.06·(10 + icp) |
| nsel | out | 1 | 0 for N = 25, 1 for N = 26 |
| preset | out | 2 | 00 free, 01 vmid, 10 vlo (0.35 V), 11 vhi (0.85 V), as pre1 and pre0 of CPI |
| pump_en | out | 1 | both pumps on |
| hold | out | 1 | vint held by the T-switch |
| vco_en | out | 1 | oscillator on |
| div_run | out | 1 | feedback divider released (DIV retimes it on ref) |
| out_en | out | 1 | core clock on (OUTDIV retimes it on the core clock) |
| lock | out | 1 | loop locked |
| cal_fail | out | 1 | calibration failed |
| clk_valid | out | 1 | the core clock's valid flag for the cluster |
| bias_en | out | 1 | BIAS on |

## Registers

The APB port has no wait states and no error response. A write is taken in the access phase
(psel, penable and pwrite high). Reads return 0 from reserved addresses.

| address | name | access | reset | bits |
|---|---|---|---|---|
| 0x00 | CONFIG | read, write | 0x02 | 0 nsel, 1 gain calibration on, 2 band override on |
| 0x01 | BAND_OVERRIDE | read, write | 0x10 | 4:0 band used when the override is on |
| 0x02 | ICP_MANUAL | read, write | 0x07 | 3:0 icp used when gain calibration is off |
| 0x03 | TARGET_LOW | read, write | 0x0d | 7:0 of the gain target |
| 0x04 | TARGET_HIGH | read, write | 0x04 | 3:0 are bits 11:8 of the gain target (1037 at reset) |
| 0x05 | STATUS | read | 0x00 | 0 lock, 1 cal_fail, 2 clk_valid, 3 a bit of ERRORS is set, 7:4 state code |
| 0x06 | ERRORS | read, cleared by the read | 0x00 | 0 a write was refused, 1 a write went to an address with no writable register |
| 0x07 | BAND | read | 0x10 | 4:0 band in use |
| 0x08 | ICP | read | 0x07 | 3:0 icp in use |
| 0x09 | COUNT_LOW | read | 0x00 | 7:0 of the last window count |
| 0x0a | COUNT_HIGH | read | 0x00 | 3:0 are bits 11:8 of the last window count, as latched by the last read of COUNT_LOW |
| 0x0b to 0x1f | reserved | | | |

Read COUNT_LOW first, because that read latches the high bits, so the two halves always come from the same
window. The last window count is that of the last window of any state.

Writes get these answers:

| write | state | answer |
|---|---|---|
| CONFIG | RESET, BIAS | taken, used by the calibration that follows |
| CONFIG | LOCKING, LOCKED, FAIL | taken, and the loop restarts through START |
| BAND_OVERRIDE | RESET, BIAS, LOCKING, LOCKED, FAIL | taken, and the loop restarts through START if the override is on and the state is LOCKING, LOCKED or FAIL |
| ICP_MANUAL, TARGET_LOW, TARGET_HIGH | RESET, BIAS, LOCKING, LOCKED, FAIL | taken, used by the next calibration |
| any of the five above | START, SEARCH, GAIN, CLOSE, STANDBY, WAKE | ignored, and ERRORS bit 0 set |
| any other address | every state | ignored, and ERRORS bit 1 set |

A refused write changes nothing else. In particular N, the band and icp never change while a calibration
counts or while the loop is in standby. To change N from standby, wake the loop and write CONFIG once it is
locked. To force a band, write BAND_OVERRIDE first and then CONFIG with the override on, because the write of
CONFIG is the one that restarts.

## Parameters

The module has a parameter for each number above, and the product and every testbench run at the defaults.

| parameter | default | use |
|---|---|---|
| BIAS_CYCLES | 800 | length of BIAS |
| START_CYCLES, WAKE_CYCLES | 16 | length of START and of WAKE |
| SETTLE_CYCLES | 32 | wait before each window of SEARCH and GAIN, and the vmid preset at the end of GAIN |
| SEARCH_WINDOW, NEAR_WINDOW | 512, 2048 | windows of the binary search and of the choice between two bands |
| BRACKET_SLACK | 4 | slack of the bracket test, in counts of a 2048-cycle window |
| GAIN_WINDOW | 4096 | windows of GAIN |
| LOCK_WINDOW, LOCK_WINDOWS, LOCKING_TIMEOUT | 256, 4, 64 | lock detection |
| STOP_CYCLES | 32 | cycles without a count that mean fb100 stopped |
| WAKE_CLOCK_CYCLES | 150 | cycles from the wake cycle to out_en |
| GAIN_TARGET_DEFAULT, ICP_DEFAULT, BAND_DEFAULT | 1037, 7, 16 | reset values |

## Starting in STANDBY

A testbench that needs CTRL in STANDBY, without a cold start, can put it there from its own wrapper. Pulse
rst_n low before the first clk100 edge, so that every flop takes its reset value, and then set these by
initial assignments before that edge: `reset_sync` and `standby_sync` to 2'b11, `state` to STANDBY,
`band_code`, `icp_code` and `nsel_reg` to the loop's codes, and `bias_en` to 1. Every other control is then
at its STANDBY value. Keep standby_req high, and lower it to wake.

## Checks

The reset test runs CTRL in Icarus with a test plant, in which fb100 follows band, preset and nsel while the
pumps are off and follows clk100 while they run. It walks CTRL from reset to each of its eleven states
(FAIL with the plant's oscillator dead), asserts rst_n there between clock edges, and checks all 30 output
bits for x and z 1 ns later, after 4 clock edges in reset, after the release, and during a read of each of
the 32 addresses. Under reset it also checks each bit against its reset value. Run it with

```
signoff sim signoff/nitka.toml reset
```

or, with its files in a temporary folder, `python3 benches/reset.py`. It prints unknown_outputs,
wrong_outputs, outputs_checked and states_reset, and exits non-zero if Icarus fails, if a state is never
reached or reset, or if its log can't be read.

The logic bench closes CTRL around the loop model (`nitka/model.py`, class Plant) in Icarus through cocotb.
The model's parameter sets for tt, slow and fast are read from `tests/cases/params_<corner>.json`. The plant
produces clk100 and fb100 edge by edge from the reference and the oscillator phase, and takes CTRL's controls
on the reference edges, as the analog retiming does. Every wait is bounded by a count of clk100 cycles, so a
case that hangs fails instead. Run it with

```
signoff sim signoff/nitka.toml logic
```

or `python3 benches/logic.py`, with `--params-dir` for another folder of parameter sets and `--case NAME`
for one case. It prints a line for each case as it starts and ends, a `miss: NAME` line for each failed case,
and then failures and cases. The simulator's own log is `test_ctrl.log` in the run folder. The bench exits
non-zero if a parameter set is missing, if Icarus can't build or run CTRL, or if the results file is missing
or can't be read.

| case | checks |
|---|---|
| cold_start, each corner at N = 25 and 26 | lock within 200 us of the release, with the band and icp that the model's band table and count difference allow, out_en and clk_valid rising with lock and not before, vint within vlo to vhi, and at most 25 ps of error |
| band_range_ends | with every band moved so that the target lies 0.4 of a step below band 0, or 0.6 of a step below band 30, the search ends on band 0, or band 31, and the loop locks with vint within vlo to vhi |
| write_n_in_locked | a write of N in LOCKED restarts through START, keeps out_en low until the new lock, and ends on the band and icp of a cold start at that N |
| calibration_out_of_range, every band 15% slow or 20% fast | cal_fail and FAIL, with vco_en and pump_en off and out_en and lock never raised |
| calibration_without_clock | an oscillator that never starts gives cal_fail, and a write of CONFIG then recovers the loop |
| standby_held_from_reset | a request held from reset is taken from LOCKED only, after the first lock, with out_en and clk_valid low until then, and the wake gives out_en exactly 150 cycles after the wake cycle, with at most 10 ps of error |
| standby_and_wake | a request in the middle of a lock window, STANDBY 3 cycles after it, out_en, clk_valid, pump_en, div_run and lock falling on its edge and vco_en a cycle later, a refused write in STANDBY, and out_en and clk_valid exactly 150 cycles after the wake cycle, with at most 10 ps of error |
| slipping_loop | a drift past the loop's reach, slowed to 0.5 MHz a window, drops lock while every window is within one count, and the loop restarts through START and locks again once the drift ends |
| writes_in_locked | ICP_MANUAL, BAND_OVERRIDE and TARGET_HIGH are taken in LOCKED without a restart, CONFIG with the override on and gain calibration off restarts onto the override band and ICP_MANUAL, and a new override band restarts again |
| locking_timeout | a loop 5% off leaves LOCKING after exactly 64 windows, through START, with lock and out_en low |
| bias_wait | exactly 800 cycles from bias_en to START, with vco_en low until START |
| register_writes | writes in SEARCH and GAIN are refused and set ERRORS bit 0, which a read clears, and writes to read-only and reserved addresses in LOCKED set ERRORS bit 1 and change nothing else |

The deliberate fault `tests/faults/ctrl_standby_in_locking.patch` makes CTRL take a standby request in LOCKING
as well as in LOCKED. With it applied, the case standby_held_from_reset fails and every other case passes.

The RTL is checked with

```
iverilog -g2012 -o /dev/null rtl/ctrl.sv
verilator --lint-only -Wall rtl/ctrl.sv
TMPDIR=/tmp yosys -q -p "read_slang rtl/ctrl.sv; synth -top ctrl; stat"
```

| run | figure |
|---|---|
| reset test, RTL in Icarus 13 with the test plant | 0 unknown and 0 wrong output bits, 30 bits checked in each of 385 checks, 11 states reset |
| reset test, the same run | LOCKED reached 170.3 us after the release of reset |
| logic bench, RTL in Icarus 13 against the model with the parameter sets of the model bench | 0 failures in 19 cases, 143 s of CPU |
| logic bench, the same run | cold start 170.3 to 172.8 us at every corner and N and at both ends of the band range, wake to out_en exactly 150 cycles |
| logic bench, the same run | lock lost in a slow drift past the loop's reach at 6.1 MHz of slip, with no window more than one count off |
| Icarus 13 and Verilator 5.046 lint | no warning |
| Yosys 0.69 generic synthesis | 1985 cells, 315 of them flip-flops |

In the same run of the logic bench, the cold starts ended on these codes.

| corner | N | band | icp | vint at lock (V) | cold start (us) |
|---|---|---|---|---|---|
| tt | 25 | 18 | 5 | 0.590 | 170.3 |
| tt | 26 | 11 | 6 | 0.610 | 170.3 |
| slow | 25 | 19 | 7 | 0.487 | 172.8 |
| slow | 26 | 13 | 6 | 0.558 | 170.3 |
| fast | 25 | 15 | 5 | 0.620 | 170.3 |
| fast | 26 | 7 | 5 | 0.648 | 172.8 |
