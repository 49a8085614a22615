# calibrate_gates near its time limit

A clean-clone CI run on commit 12231a4, made while `make crossings` ran on the same machine, failed because calibrate_gates had not finished after its 60 minutes at tt. Every other check of that run passed. The bench had taken 32.1 minutes in the CI run on commit a4a9c97.

The circuit was not the cause. With nothing beside it, the CI runs on commits 0459d59 and 403e292 passed, with calibrate_gates taking 43.8 minutes and the same figures. The rest of those runs show where the time went: with eight one-thread runs at once on this machine, calibrate, mismatch and cmp took 1.7 to 1.8 times as long as in the run on a4a9c97, whose circuits differ only in the threshold's tap mirror. A crossing run adds six calibrate runs of its own, and that left calibrate_gates too little of the machine to finish.

The crossings and CI are not run together on one machine. The bench was later solved with KLU, and its limit raised to 70 minutes, twice its time alone (failure note calibrate-gates-time-step).
