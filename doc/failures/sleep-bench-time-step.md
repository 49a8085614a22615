# The sleep run crawls through the sleep

The sleep bench runs the analog core with a held code through one sleep. In a hand-run copy of its deck on commit b51708a at tt (code 32 tied, search left out, 0.2 us maximum step), ngspice took 1.3 us steps while the core was awake and idle, but after pd rose it held its step near 8 ns with 29 Newton iterations a point. The first 3.5 us of the run (1.5 us of sleep) took 87 CPU seconds, 23,059 iterations and 604 accepted points with 195 rejected.

Two things cost the time. In sleep the core's branches carry picoamperes, so at the default current tolerance of 1 pA every point needs many Newton iterations. The step itself is held by slow tails that are still moving, mainly the top of R_2 in the CTAT leaf, which discharges with a time constant of about 1.4 us, and the vbc filters of the outputs. A larger charge tolerance, trtol = 30, the trapezoidal method and a 100 TOhm shunt on every node each changed the number of points by less than 15% in the same hand run.

The sleep run now sets the current tolerance to 10 pA after its reset, which leaves the search untouched. At 100 pA the same hand run needed 15,062 iterations and 58 CPU seconds for 2 us awake, 4 us of sleep and 10 us after wake, but the bench then stopped at the slow corner with a too-small time step on the CTAT leaf's PNP, 1.5 us after wake. The default sleep is 10 us, so that a corner costs a few CPU minutes. A 1 ms sleep had not finished after 15 CPU minutes at tt with the 100 pA tolerance, and it is still open.
