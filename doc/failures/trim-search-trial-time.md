# Trim-search trials spent most of their time before the ramp

The supply, mismatch, drift and model benches search the trim code with six trials, each a transient of the analog core. In the CI run on commit 7c6c793 every trial began with a reset, which parses the 14,000-line netlist again (1.3 to 1.4 s of CPU at tt), then found the operating point at zero supply, ramped the supply in 1 us and held the ramp in reset for 3 us before releasing it. With the 10 ns maximum step, about 400 of a trial's 666 accepted time points at tt lay before the release. The saved vectors were already few and cost nothing measurable.

The operating point at zero supply also failed. At the slow corner all 16 analyses of the supply bench, and at tt the drift bench's ramp at 0 C, fell back to ngspice's transient operating point after gmin and source stepping failed. The scripts' log check did not look for that note, so it passed unseen.

Each trial now starts from the operating point at its own code with the supply already up. vbp_t and the threshold are settled there, as they were after 3 us, which is more than 8 time constants of vbp_t. The ramp is released at 0.1 us and the trial ends 0.1 us after its sample, 1.8 us in all, and the check ramp runs for 2.1 us. The trial code is changed with `alter` on the tie resistors, so a search needs one reset in place of six.

The held-code runs (the supply sweep, the rising-supply step and the mismatch bench's outputs) keep their old start and timing, because their figures follow the state that the supply ramp starts from. Started from every node at 0 V, they moved rise_pct at the fast corner from 1.10% to 1.33%, and with a further 1 us or 3 us at zero supply to 1.11% and 0.64%. At the slow corner only the transient operating point finds their start at zero supply, where every device is off and nothing can latch. A transient operating point therefore fails the bench in any search or check ramp, and is allowed only in a held run, which the log marks.

The runs below compare the two methods. Each is one ngspice process on one thread, with `rusage all` after every analysis, on the decks of the CI run on commit 7c6c793 and of commit b75fa4b, except the new model search, which ran with the same trials on commit e1223fa. The CPU seconds of one trial are its analysis time.

| Run | Newton iterations, old | Newton iterations, new | CPU seconds, old | CPU seconds, new |
|-----|-----------------------:|-----------------------:|-----------------:|-----------------:|
| One trial, tt | 2,000 | 1,050 | 6.3 | 2.2 |
| supply, tt | 30,718 | 19,398 | 108.5 | 45.4 |
| supply, slow | 65,427 | 23,030 | 166.5 | 63.3 |
| supply, fast | 31,256 | 18,951 | 87.5 | 56.3 |
| mismatch, sample 7 at tt | 14,668 | 7,877 | 53.7 | 20.3 |
| drift, tt | 20,643 | 9,695 | 55.9 | 25.5 |
| model, transistor search at slow | 11,901 | 5,296 | 32.5 | 13.3 |

The sign-off runs of commit b75fa4b (`signoff sim` at tt, slow and fast, and the 30 mismatch samples at tt) give every trim code, every held-code figure and every model figure of the CI run on commit 7c6c793 unchanged. The check ramps are 0.5 ns shorter to 0.6 ns longer, and the drift over 0 to 85 C is 17.73% against 17.71%, because the ramps at 0 C and 85 C now start from a converged operating point. The planted fault cmp_tail_weak still gives a model comparator delay of 50.9 ns at the slow corner.
