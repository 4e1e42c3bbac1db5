# Run time, attempt 4: the configurations at once

`make check` ran `signoff run` on crossings, retrim_clock and rosc_core one after another, each with signoff's
default number of cores (`signoff help` does not give it; `signoff sim signoff/retrim_clock.toml osc power --corner
typical --samples 0` without -j ran both benches at once). The crossings configuration holds five runs, four trim
benches and one bias bench, of which the two full trim runs take 12 to 15 minutes each; on 8 cores most of them
sit idle for most of its 798 s (.ci/run on a clean clone).

`make check` now starts the three at once: retrim_clock with `-j JOBS` (default: nproc), crossings and rosc_core
with `-j 2` each. Each writes build/check/NAME.log, which make prints when all are done, with each run's time and
exit status; the exit status of make is that of the worst. The crossings runs then share the cores with
retrim_clock's, 10 processes on 8 cores while both go.

Not measured: a whole `make check` or `signoff run` was not run here (the coordinator runs it). By the estimate in
doc/design-notes.md (Run time), run after retrim_clock the crossings configuration would take 14 to 15 minutes
(a full trim run took 866 s at fast after attempt 1); run beside it, its 2300 CPU seconds cost about 6 minutes at
the three quarters of 8 cores that the last CI run kept busy, so about 8 minutes are saved.
