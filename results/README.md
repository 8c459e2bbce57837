# Study records

| file | contents |
|---|---|
| frequencies.csv | one row per candidate and (T, V) point of the fit and held-out grids: frequency and period extrapolated from the step pair, the step h of the pair, the cache key of the deck that measured it, the acceptance rule, the reason of a failed point, and the step difference d = (P(h) − P(h/2)) / P |
| qualification.csv | the qualification of each candidate, one row per deck and point: the run (estimate, settled, pair or tight), its step and reltol, the extrapolated period with the periods of its two runs, the first period and d, the settled levels of every net (settled run), and the qualified step and settling choice, empty while the qualification is in progress or when no step qualified |
| sweep_runs.csv | one row per completed sweep command: date, candidates, workers, cores, decks run and taken from the cache, wall time, and whether `--oversubscribe` was given (1 or 0, empty in the rows written before the option existed) |
| sweep_decks.csv | one row per sweep deck whose key frequencies.csv or sweep_partial.csv carries: candidate, key, points, the wall time and the CPU time (user plus system) of its ngspice run as the pool measured them, and the date of its cache entry. The CPU time is empty in the rows made from cache entries written before the pool recorded it |
| sweep_partial.csv | the rows of every finished sweep deck of a candidate whose sweep has not finished, in the columns of frequencies.csv (header only when there is none) |
| coefficients.csv | the equations of the full-range, differential and hierarchical methods for the selected triple and the best triple of the search, one row per equation and target, which `python3 -m crossring_tvfit estimate` reads |

The first four and sweep_partial.csv are written by `python3 -m crossring_tvfit sweep [CANDIDATE ...]` (`make sweep` for the whole menu), with pair decks from a settled start (the manual's section "Frequency measurement"). The rows of the first sweep of the menu, made with one run per point from alternating rails and linear crossings, and the figures carried over from it are in these files at commit 15bb209.

A sweep deck taken from the committed records or the cache keeps its earlier row of sweep_decks.csv, and a deck that ran gets a new row made from its cache entry. A deck with neither an earlier row nor a cache entry gets no row, and the sweep says so on stderr. The rows of decks that ran in another checkout are made from that checkout's cache with `crossring_tvfit.sweep.deck_rows(candidate, keys, cache)`, which dates each row by the modification time of its entry file. `python3 -m crossring_tvfit figures` reads the deck run times from sweep_decks.csv and fails on a garbled row, on a swept candidate without rows, and on rows whose keys differ from those of frequencies.csv.

The sweep of one candidate can take longer than a session, and neither the cache nor the run folders outlive it. The sweep therefore writes the rows of each sweep deck to sweep_partial.csv as soon as the deck has finished, together with the deck's row in sweep_decks.csv. A deck with a point that had too few periods is written only when its retry with twice the window has finished, so a short result is never kept. A resumed sweep reuses the partial rows by key, as it reuses those of frequencies.csv, and runs only the decks that are missing. When the candidate finishes, its rows are written to frequencies.csv and then removed from sweep_partial.csv. A candidate that already has rows in frequencies.csv keeps them until it finishes and gets no partial rows. The sweep fails on a garbled partial table. Partial rows of a candidate that frequencies.csv holds at all 163 grid points are left over from a sweep stopped between the two writes, and the next sweep drops them and says so. It fails when the candidate has fewer rows in frequencies.csv. The unit suite also fails on a committed partial row whose key is not that of its sweep deck or of that deck's retry. The study report and the resimulation never read sweep_partial.csv, so a partly swept candidate stays absent from the study. `figures` reads it only to name such a candidate with the decks, points and run time of its finished decks, which are not counted in the sweep totals.

A qualification is resumed in the same way. The rows of the estimate, settled, pair and tight decks, with the retry where one ran, are written to qualification.csv with an empty qualified_step_s as soon as the deck has finished, and the qualified step is filled in when the qualification ends. A resumed sweep reuses these rows by key and runs only the later decks. A candidate whose rows carry a qualified step keeps them until its new qualification ends. Rows with an empty qualified_step_s of a candidate that frequencies.csv does not hold are those of a qualification in progress. `figures` names such a candidate and does not count it as qualified, and the resimulation refuses it.

coefficients.csv is generated from frequencies.csv by `python3 -m crossring_tvfit report --doc doc/study.rst --coefficients results/coefficients.csv`, the command its first line names, and runs no ring simulation. The unit suite fails when the committed file differs from what the committed frequencies give.
