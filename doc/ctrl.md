# CTRL, the control logic

CTRL is synthesisable SystemVerilog on clk100, the reference divided by two. It sequences start-up, searches
the band, calibrates the pump gain, detects lock and loss of lock, holds the register block and runs standby.
It is not built yet: this page is its description, and the logic bench, the reset test and the flow will be
checked against it.

## Counting

A free-running 12-bit Gray counter runs on fb100 and a two-flop synchroniser brings it into clk100. Every
window is the difference of two samples of that counter, so a window never waits for fb100. A count that
doesn't move for 32 clk100 cycles while the divider runs means that the feedback clock has stopped.

Lock detection does not restart its count at each window. It keeps a running phase count, the sum over
windows of the fb100 count less the clk100 count, from the moment it enters LOCKING. One count of fb100 is
four oscillator cycles of error, so a loop that slips cycles moves this sum by one every few windows, however
small the frequency error.

## States

| state | outputs | leaves when |
|---|---|---|
| RESET | everything off, pumps off, hold on, divider held, out_en and clk_valid low | rst_n released (synchronised) |
| BIAS | bias on | 800 cycles (8 us) elapsed, longer than the 5 us that the bias may take to start |
| START | pumps off, hold on, preset to vmid, vco_en, divider held | 16 cycles |
| SEARCH | binary search of the band with 512-cycle windows (target 512), then the nearer of the two bracketing bands by 2048-cycle windows | 5 + 1 compares; cal_fail if no band brackets the target or the clock stops |
| GAIN | preset to 0.35 V and 0.85 V, 4096-cycle windows each, sets icp for K = 0.95 | done, or skipped when disabled |
| CLOSE | preset off, hold off, divider released on a rising ref edge, pumps on | 1 cycle |
| LOCKING | running phase count in 256-cycle windows | lock after 4 windows in which the count moves by at most 1; back to START after 64 windows without lock |
| LOCKED | lock high; out_en and clk_valid high once the first lock after calibration is reached | loss of lock when the running count moves by more than 2 from its value at lock, or the clock stops: back to START |
| STANDBY | out_en and clk_valid low, then vco_en low one cycle later; pumps off, hold on, divider held; band and icp kept | wake |
| WAKE | vco_en; after 16 cycles a divider release aligned to ref, pumps on, hold off | LOCKING, whose first window is discarded; out_en and clk_valid rise exactly 150 cycles (1.5 us) after wake |

Every restart, after loss of lock, after a write of N or of a band override, and after a LOCKING time-out,
passes through START. START turns the pumps off, holds vint and presets it to vmid, so that the proportional
path can't hold the loop while SEARCH and GAIN count.

Standby is taken only from LOCKING or LOCKED. A request during calibration waits until CLOSE has run.

## Core clock enable

out_en is defined in every state. It is low from reset until the first lock after a calibration, low during
every calibration (so the cores never see a search band), and after a wake it rises at a fixed 1.5 us. The
cluster gets clk_valid, which follows out_en. OUTDIV retimes out_en on the core clock itself, so the spine
stops low and restarts with whole pulses, and vco_en falls one clk100 cycle after out_en so that the
oscillator never stops under a running output.

## Ports

| port | dir | width | use |
|---|---|---|---|
| clk100, rst_n | in | 1 | clock from DIV2(ref), asynchronous reset |
| fb100 | in | 1 | feedback divided by 2, counted in its own domain |
| standby_req | in | 1 | from the cluster, asynchronous |
| psel, penable, pwrite, paddr, pwdata | in | 1, 1, 1, 5, 8 | APB register port |
| prdata, pready | out | 8, 1 | APB |
| band, icp, nsel | out | 5, 4, 1 | oscillator band, pump code, N = 25 or 26 |
| preset | out | 2 | vint free, or forced to vmid, 0.35 V or 0.85 V |
| pump_en, hold, vco_en, div_run, out_en | out | 1 each | analog controls |
| lock, cal_fail, clk_valid | out | 1 each | status, and the core clock's valid flag for the cluster |
