# Study records

| file | contents |
|---|---|
| frequencies.csv | one row per candidate and (T, V) point of the fit and held-out grids: frequency, period, qualified step, the cache key of the deck that measured it, the acceptance rule, and the reason of a failed point |
| qualification.csv | the step qualification of each candidate: the period at 60 C and 1.80 V, 120 C and 1.65 V, and 0 C and 1.95 V at every step run, and the qualified step, empty while the qualification is in progress or when no step qualified |
| sweep_runs.csv | one row per completed sweep command: date, candidates, workers, cores, decks run and taken from the cache, wall time |
| sweep_decks.csv | one row per sweep deck whose key frequencies.csv or sweep_partial.csv carries: candidate, key, points, the run time of its ngspice run as the pool measured it, and the date of its cache entry |
| sweep_partial.csv | the rows of every finished sweep deck of a candidate whose sweep has not finished, in the columns of frequencies.csv (header only when there is none) |
| sweep_decks_carried.csv | one carried-over row per candidate swept before sweep_decks.csv existed: the keys of its sweep decks, and its sweep decks, model load, time per point, model load share and core time as they were printed at commit c0c7158 |
| carry_sweep_figures.py | the generator of sweep_decks_carried.csv |
| coefficients.csv | the equations of the full-range, differential and hierarchical methods for the selected triple and the best triple of the search, one row per equation and target, which `python3 -m crossring_tvfit estimate` reads |

The first four and sweep_partial.csv are written by `python3 -m crossring_tvfit sweep [CANDIDATE ...]` (`make sweep` for the whole menu). qualification.csv is written as each qualification deck finishes and again when the qualification ends, frequencies.csv when its sweep has finished, and sweep_runs.csv when the command ends. The nand2_1 rows come from `python3 -m crossring_tvfit --jobs 6 sweep nand2_1_n11_f1 nand2_1_n21_f1`. Every other candidate was swept by a command of its own, `python3 -m crossring_tvfit --jobs 2 sweep CANDIDATE --records FILE`, with three or four such commands running at once on 19 December and up to six on 20 December (two ngspice processes each on 8 cores). In the second session of 20 December, mux2i_1_n31_f1 and nor3_1_n31_f1 were restarted with three processes each, and the last decks of o21ai_2_n31_f1 and nand2_4_n31_f1 ran with five and eight, after the finished decks of their first commands had been kept as partial rows. From 12:21 to 12:42 UTC the sweep processes were restricted to six of the 8 cores while CI was timed on the other two, so the row of mux2i_1_n31_f1 in sweep_runs.csv gives 6 cores. Each command wrote records of its own, whose rows were then copied into these files unchanged. The rows of sweep_partial.csv and the qualification rows of candidates not swept yet were copied in the same way when the commands of 20 December were interrupted at the end of the session. sweep_runs.csv gives each command's workers, cores and wall time, which include the load of the other commands. A fresh checkout reuses a row of frequencies.csv where its key and acceptance rule still match the deck that would be run. A candidate whose step did not qualify has one row per point with no period and no key, and such a row is never reused. `--no-cache` runs every deck again without reading these rows, and the sweep still writes its records.

A sweep deck taken from the committed records or the cache keeps its earlier row of sweep_decks.csv, and a deck that ran gets a new row made from its cache entry. A deck with neither an earlier row nor a cache entry gets no row, and the sweep says so on stderr. The rows of decks that ran in another checkout are made from that checkout's cache with `crossring_tvfit.sweep.deck_rows(candidate, keys, cache)`, which dates each row by the modification time of its entry file. `python3 -m crossring_tvfit figures` reads the deck run times from sweep_decks.csv and fails on a garbled row, on a swept candidate without rows, and on rows whose keys differ from those of frequencies.csv.

The per-deck run times of the 15 candidates swept before sweep_decks.csv existed are lost, because they were only kept in cache entries that no longer exist. Their figures were printed in the Ring sweeps section of Measured figures as generated at commit c0c7158, and sweep_decks_carried.csv holds them unchanged, one row per candidate. `python3 results/carry_sweep_figures.py` wrote it from that section and the keys of frequencies.csv at that commit, both read with `git show`. `figures` prints such a row as it stands, marks it as carried over and measures no model load for it. A carried-over row is used only while its candidate has no row in sweep_decks.csv, and it fails the figures once its keys differ from those of frequencies.csv. The core time total counts a carried-over row with its core time rounded to 0.01 h, so the total of the 15 candidates is 15.43 h where commit c0c7158 printed 15.42 h.

The sweep of one candidate can take longer than a session, and neither the cache nor the run folders outlive it. The sweep therefore writes the rows of each sweep deck to sweep_partial.csv as soon as the deck has finished, together with the deck's row in sweep_decks.csv. A deck with a point that had too few periods is written only when its retry with twice the window has finished, so a short result is never kept. A resumed sweep reuses the partial rows by key, as it reuses those of frequencies.csv, and runs only the decks that are missing. When the candidate finishes, its rows are written to frequencies.csv and then removed from sweep_partial.csv. A candidate that already has rows in frequencies.csv keeps them until it finishes and gets no partial rows. The sweep fails on a garbled partial table. Partial rows of a candidate that frequencies.csv holds at all 163 grid points are left over from a sweep stopped between the two writes, and the next sweep drops them and says so. It fails when the candidate has fewer rows in frequencies.csv. The unit suite also fails on a committed partial row whose key is not that of its sweep deck or of that deck's retry. The study report and the resimulation never read sweep_partial.csv, so a partly swept candidate stays absent from the study. `figures` reads it only to name such a candidate with the decks, points and run time of its finished decks, which are not counted in the sweep totals.

A qualification is resumed in the same way. The rows of the estimate deck and of each step deck, with the retry where one ran, are written to qualification.csv with an empty qualified_step_s as soon as the deck has finished, and the qualified step is filled in when the qualification ends. A resumed sweep reuses these rows by key and runs only the later decks. A candidate whose rows carry a qualified step keeps them until its new qualification ends. Rows with an empty qualified_step_s of a candidate that frequencies.csv does not hold are those of a qualification in progress. `figures` names such a candidate and does not count it as qualified, and the resimulation refuses it.

coefficients.csv is generated from frequencies.csv by `python3 -m crossring_tvfit report --doc doc/study.rst --coefficients results/coefficients.csv`, the command its first line names, and runs no ring simulation. The unit suite fails when the committed file differs from what the committed frequencies give.
