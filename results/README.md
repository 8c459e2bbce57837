# Study records

| file | contents |
|---|---|
| frequencies.csv | one row per candidate and (T, V) point of the fit and held-out grids: frequency, period, qualified step, the cache key of the deck that measured it, the acceptance rule, and the reason of a failed point |
| qualification.csv | the step qualification of each candidate: the period at 60 C and 1.80 V, 120 C and 1.65 V, and 0 C and 1.95 V at every step run, and the qualified step |
| sweep_runs.csv | one row per completed sweep command: date, candidates, workers, cores, decks run and taken from the cache, wall time |

All three are written by `python3 -m crossring_tvfit sweep [CANDIDATE ...]` (`make sweep` for the whole menu), the first two after each candidate. The nand2_1 rows come from `python3 -m crossring_tvfit --jobs 6 sweep nand2_1_n11_f1 nand2_1_n21_f1`. Every other candidate was swept by a command of its own, `python3 -m crossring_tvfit --jobs 2 sweep CANDIDATE --records FILE`, with three such commands running at once, each on records of its own, and its rows were then copied into these files unchanged. sweep_runs.csv gives each command's workers, cores and wall time, which include the load of the other commands. A fresh checkout reuses a row of frequencies.csv where its key and acceptance rule still match the deck that would be run. A candidate whose step did not qualify has one row per point with no period and no key, and such a row is never reused. `--no-cache` runs every deck again without reading these rows, and the sweep still writes its records.
