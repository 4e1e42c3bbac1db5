# Run time, attempt 5: the supply and startup copies apart

On the drawn macro, .ci/run on a clean clone lost the supply row at all three corners to its 30-minute time-out,
and the startup decks at typical and slow took 49 to 50 minutes under the load of make check. Each of those decks
held three copies of the macro in one ngspice run. Copies in one deck share one time axis: every copy takes a time
point at every other copy's edges, so a three-copy run costs more than three one-copy runs.

Measured at typical, nothing else on the machine, one thread a run (`signoff sim signoff/retrim_clock.toml BENCH
--corner typical --samples 0`):

| run | wall | CPU |
|---|---|---|
| osc, one copy, 2 us | 2 min 40 s | 2 min 40 s |
| supply, three copies in one deck, 2 us | stopped after 13 min of CPU, unfinished | |
| startup, three copies in one deck, 4 us | 24 min 13 s | 24 min 12 s |
| supply, a deck and a process each copy, at once | 2 min 14 s | 6 min 17 s |
| startup, a deck and a process each copy, at once | 4 min 5 s | 11 min 47 s |

Change: retrim/copies.py runs both as command benches; each copy's deck has the same sources, codes, probes, step
cap, stop and klu as before, and retrim/post.py reads each copy's file on its own time points. Figures at typical,
one deck against apart: startup err_pct 0.127 / 0.117 %, ready 1240.6 / 1239.9 ns, first edge 114.9 / 114.8 ns,
charged start 32.226 / 32.221 MHz (one deck: the clean-clone run of c27e291); supply dev_pct 0.149 % apart (no
one-deck figure of the drawn macro at typical finished). Time-outs: 60 minutes each (in the first clean-clone make check with the change, startup took 29 minutes at typical and slow, supply 16 to 17, under the load of 30 other ngspice runs).

Result: the first clean-clone .ci/run with the change took 78 minutes and lost macro_duty at typical and slow to the
flat macro's 20-minute time-out (22 to 23 minutes under the load; 2 min 44 s alone); with that time-out at 60
minutes, the next took 69 minutes and every configuration ended SIGNOFF PASS (doc/design-notes.md, Run time).
