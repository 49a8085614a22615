# A switch in the cascode gate of unit 0 slowed the held runs tenfold

The first cut of the power-down moved the cascode gate of unit 0 of each output between vbc_local and vdd, with a break-before-make pair like those of the ratio switches, so that the output carried no current in sleep. The supply bench then ran for more than 7 minutes at tt, against about 1 minute a corner before.

Hand-run copies of the first 1.5 us of one of its held runs (supply ramp from 0 V, code 27) on commit e823df5 at tt show the cost. With the new cells the run took 6,030 Newton iterations and 19.4 CPU seconds for 239 points. With mulref_out alone taken back to commit e0db397 it took 572 iterations and 3.3 s, and with all four cells of commit e0db397 559 iterations and 3.0 s. Putting the gate of Mcas0 back on vbc_local, with everything else of the new mulref_out kept, gave 593 iterations and 4.3 s. A transmission gate in place of the NMOS pass made it worse, at 31,498 iterations. The cause inside the models was not found.

The sleep bench suffered most. In a hand-run copy of its deck on commit b51708a at tt (code 32, search left out), ngspice held its step near 8 ns through the sleep with 29 Newton iterations a point, and the first 3.5 us of the run took 87 CPU seconds. A current tolerance of 100 pA in place of 1 pA made it faster but stopped the bench at the slow corner with a too-small time step on the CTAT leaf's PNP after wake, so it was not kept.

Unit 0 is now cut by vbp_t, which the DAC pulls to vdd in sleep, and Mcas0's gate stays on vbc_local. Units 1 to 3 are still cut by their cascode gates, since the ratio pins are gated by pd. With that, the supply bench took 69 CPU seconds at tt, and the whole sleep bench (search, 10 us sleep and 12 us after wake) 28 CPU seconds at tt at the default tolerances, on the tree of commit 9db1a57.
