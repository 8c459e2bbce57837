# Test cases

Inputs that the project wrote for its own tests.

| path | holds |
|---|---|
| decks/pwl_ramp.sp | a resistor driven by a ramp, the smallest deck the job pool runs |
| decks/rejected_model.sp | a deck that names a model ngspice does not know |
| decks/truncated_raw.sp | a deck whose raw file ngspice cuts short through its shell command |
| decks/raw_reader_check.sp | binary, ASCII and appended raw files of one circuit, with temperature and supply saved |
| decks/aborted_transient.sp | a transient that stops with "timestep too small" near 0.11 ns |
| decks/rejected_transient.sp | a transient whose arguments ngspice refuses |
| decks/threshold_operating_point.sp | one transistor at a given gate and drain voltage and temperature, whose operating point checks the threshold run |
| interrupted_pool_run.py | a pool run on the given number of workers that reports when an interrupt or SIGTERM or SIGHUP reached it, and which one |
| ngspice/edit_and_restore.sh | an ngspice stand-in that edits $EDITED_INPUT, runs $REAL_NGSPICE on it, then restores its content and mtime |
| ngspice/slow.sh | an ngspice stand-in that starts a long sleep and writes its own and the sleep's pid to ngspice.pids |
| ngspice/signal.sh | an ngspice stand-in that ends itself with the signal named on the deck's title line (for example signal TERM) |
| ngspice/kill_worker.sh | an ngspice stand-in that writes its pid to ngspice.pid, kills the pool worker that started it and sleeps |
| ngspice/kill_worker_times.sh | an ngspice stand-in that kills the worker that started it on its first $KILLS runs, adding the worker's pid to $KILLED, and runs $REAL_NGSPICE after that |
| records_with_unswept_candidate/ | records of the pair sweep with one swept candidate and one with no qualified step |
| resimulation_sample.csv | committed study rows that `make test` simulates again without the cache (candidate, temperature, supply) |
| lef/macro_without_size.lef | a macro with no SIZE beside one that has it |
| lef/similar_macro_names.lef | nand2_12 ahead of nand2_1, for the area lookup |
| leakage_two_cells.lib | kit-style leakage groups of two cells, for the kit leakage reader |
| decks/include_check.sp | a deck that reads a .lib section and an .include, with the paths filled in by the test |
| include_tree/ | model files that include each other through .lib sections and nested .include lines |
| combined/ | a combined model library of nokit in the sky130A layout, with sections tt and ss and nested includes, for the generated section files |
| netlists/two_subcircuits.spice | an inverter followed by a second subcircuit, for the junction count |
| netlists/inner_nodes.spice | a nokit cell with X, M and C lines in upper and lower case, a node reached only through a capacitor and a capacitor to node 0, for the list of inner nodes |
| synthetic_menu.py | frequency table of the 30 menu candidates from a made-up delay formula, for the study tests and a trial report |
| biased_triple.py | records of three candidates that every method fits exactly, with held-out rows set off by a known bias and spread in each sub-range, for the mean, deviation and RMS of the study page and report |
| records_of_two_swept_candidates/ | records of the pair sweep with two swept candidates and three sweep commands, for the core time and wall time totals; nor3_1_n11_f1 has a point failed after its run at half the steps and a point failed at the qualified step |
| study_page/menu_with_left_out.csv | synthetic_menu.py rows of five candidates, with a21oi_1_n11_f1 failed at fit 120 C 1.65 V and held-out 115 C 1.675 V |
| study_page/menu_of_two_gate_types.csv | synthetic_menu.py rows of nand2_1_n11_f1, nand2_4_n21_f1 and nor3_1_n11_f1, two gate types |
| records_of_two_swept_candidates/sweep_decks.csv | wall times of the four sweep decks of those records, for the time per point, with the CPU time empty as in rows written before the pool recorded it |
| first_sweep_of_two_candidates/ | tables in the columns of the first sweep (commit 15bb209) for the candidates of records_of_two_swept_candidates/: periods, a deck row of nor3_1_n11_f1, a carried-over row of nand2_1_n11_f1 and one sweep command |
| ci_run.out | a made-up .ci/run log, with a made-up commit on its `ci: commit` line and lines in the form that `resimulate` and `compare-pools` under the loopback cluster print |
