# gincolt_ctrl: relock after a loss of lock

## Failure

A loss of lock in states 8 to 11 restarts band search on the edge where the count window that showed it completes. The sequencer registered every completed window as a count for the search, so that window, a closed-loop count near 1152 rather than a count of band 4 at vmid, was read as band 4's count as soon as the search began. The search then moved from a wrong first step. With a 30 MHz frequency kick of 40 cycles, 2 us after lock at N = 18.2, the loop lost lock once and then:

| Set | Restarts | End of the 70 us run | Relock after the kick |
|---|---|---|---|
| tt | 3 | state 7 in band 4, nearest band 3 | none |
| ss | 1 | locked in band 5 | 13.8 us |
| ff | 2 | locked in band 1 | 30.8 us |

These figures come from the relock cases of the logic bench on a scratch copy of the RTL at commit 8c5285e with the count gate removed (`python3 benches/logic.py --only relock`, RTL in Icarus around the model on the measured parameter sets, plant noise on).

## Fix

The search and the VCO-gain measurement take a count only when they started it: the flag that hands a count to the sequencer is set by a completed window only while the sequencer is counting for itself. A restart also aborts the window in flight. Every band of the new search is therefore measured afresh after its own 0.3 us settle.

With the fix each set loses lock once, restarts once and locks again in the nearest band, 14.8 us (tt), 14.5 us (ss) and 14.3 us (ff) after the kick (relock cases of `signoff sim signoff/gincolt.toml logic` at commit 8c5285e).
