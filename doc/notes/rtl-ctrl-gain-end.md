# gincolt_ctrl: the gain word at its end

## Design

The gain loop sets at_end when an up decision arrives with the word at its top (65535 with its three fraction bits all set) or a down decision with it at 0. A raise that would pass the top saturates the word there. at_end sets cal_failed, and the sequencer leaves state 9 on the next edge. A channel trained at its training fraction then moves with G scaled from the word that training left.

## Failure

On the measured parameter sets, the logic bench's case with the DTC at 0.45 of its gain at N = 18.993 (typical) failed with G never at its end, highest 65513. The channel is held (min(F, 65536 - F) = 459), so it trains at F = 63488 at the coarse step of 128 units, where the word it needs (about 67,500) lies only 3% past the top. The decisions there are mixed. The trace ran 65513, then up to the top by saturation, then up again (at_end), then down by 128 to 65407 on the edge before the sequencer stopped the loop. The word scaled from 65407 (65324) was kept for the held channel, and the top was held for a single cycle, which the bench does not see because it reads G through the register port every third cycle.

## Fix

Once at_end is set, the word stays where it is until the next load while the sequencer is outside state 11, so that state 9 ends with G at its end and the scaled word comes from that end. In mode 2 a write of OVERRIDE_GAIN or MODE loads it again. In lock the loop may leave the end again to follow a drift back, as before. The cocotb unit test of the loop's ends checks that the word stays at 65535 over six down decisions after at_end and that a load clears at_end. The case now ends with G at 65535 during the move and 65451 after scaling, and every other case of the logic bench kept its outcome.

The model bench meets every row at every corner after the change (signoff sim of the model bench at each corner, schematic netlist, commit 62179b9). Its spur and lock time are those measured on the same sets before the change.

| Corner | Spur after trim | Spur after the 1% drift | Lock time row |
|---|---|---|---|
| tt_1v80_27c | -54.8 dBc | -55.1 dBc | 23.67 us (13.02 to 23.67 us) |
| ss_1v71_85c | -57.3 dBc | -58.9 dBc | 27.94 us (14.0 to 27.94 us) |
| ff_1v89_m40c | -52.0 dBc | -51.8 dBc | 26.54 us (13.92 to 26.54 us) |
