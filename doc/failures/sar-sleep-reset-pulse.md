# Power-down line pulsed by a reset during sleep

The first SAR with a sleep pin drove the core's power-down line as pd = sleep & (ready | !woken), where woken was cleared by the synchronised reset and set on the first clock edge after SYNC, and cal_en as cal_en_q & !pd. Synthesis (scripts/synth_sar.tcl, main commit e0db397) mapped pd to one sg13g2_a21oi_1 on sleep, woken and ready through an inverter, and cal_en to a NOR of the inverted cal_en_q and pd. During the search ready and woken do not change, so no clock edge there can move pd, whatever sleep does.

## Cause

A reset after ready clears ready and woken at once, and sets cal_en_q. With sleep high, pd is 1 before and after, but if ready's inverted output rises before woken falls, pd is 0 for that skew and cal_en is 1. Both flip-flops are cleared from the same reset net, so only the inverter on ready stands between them, and a reset tree from the flow can be skewed by more than that. The analog core would then see its power-down released, and the replica, comparator and threshold enabled, in the case that the mulref architecture (section 5.12) singles out as one that must leave nothing drawing. The Icarus cell models have no delays, so the sequence test cannot show the pulse, and it was found by reading the mapped netlist.

## Fix

pd is sleep & idle, where idle is one flip-flop that the reset sets, the first edge after SYNC clears and the edge that sets ready sets again. It equals ready | !woken in every reachable state, and no other flip-flop feeds pd, so a reset after ready leaves pd untouched and moves only cal_en_q under a pd that stays high. Both the synthesis script and the flow map pd to one sg13g2_nor2b_1 on sleep and the inverted idle, and cal_en to a NOR of the inverted cal_en_q and pd.

One case is left. A reset in HOLD, the 8 clocks between the fall of cal_en and ready, while sleep is already high, sets cal_en_q and idle together. cal_en can then be high for the skew between the two flip-flops. Two flip-flops cannot avoid it. The search, HOLD and the reset follow one another in a ring of three, so one step of the ring changes both, and each choice of that step puts a wrong state between. A third flip-flop would cost 0.51 nW of sleep leakage at typical (the Liberty's figure for sg13g2_dfrbpq_1) to remove a pulse as short as the skew between two flip-flops on one reset net.
