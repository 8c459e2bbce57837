Design review
=============

The first table holds the findings of the design review of the first plan, made before design work from the requirements and the plan alone. Each row gives the failing case, its severity, the fix now in the design, and the test or run that covers it. A row whose part is not built yet names that part, and its cover is added with the part.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A window of three estimated periods holds at most three rising crossings, so after the first period is discarded no point has two full periods left.
     - serious
     - The transient covers five periods at 1.25 times the expected period of the slowest point in the deck, at least three full periods must follow the discarded start, and a short point runs once more with twice the window.
     - ``test_window_covers_five_estimated_periods``, ``test_three_full_periods_are_accepted`` and ``test_two_full_periods_are_short`` in tests/test_frequency.py; the retry in ``measure_with_retry`` and the nand2_1 sweeps
   * - 2
     - The step was qualified at one point, at 5 ps, which the halving rule itself rejects (halving changes the period by about 5e-4).
     - serious
     - Each candidate's step is the largest at which halving changes the period by less than 1e-4 at 60 C and 1.80 V, 120 C and 1.65 V, and 0 C and 1.95 V.
     - the halving and largest-step tests in tests/test_frequency.py; the qualification runs recorded in results/qualification.csv
   * - 3
     - The cache held the reader's verdict under a key without the reader, so a changed acceptance rule replayed stale results and CI's re-simulation could be served from the cache.
     - serious
     - An entry holds only simulator output, the key includes the crossing extraction's version, periods and acceptance are derived on every read, and ``--no-cache`` bypasses the cache and the committed records.
     - tests/test_pool.py (key and bypass cases) and ``test_acceptance_applies_to_cached_entry`` in tests/test_sweep.py
   * - 4
     - A full disk, an interrupt or a killed worker was cached as a failure, so the point never ran again.
     - serious
     - Only a run that ngspice ended by itself is cached; a signal, a missing input, an unusable raw file or a cache write error is reported and not cached.
     - ``test_signal_is_not_cached_and_runs_again`` and the missing-input, truncated-raw and write-error cases in tests/test_pool.py
   * - 5
     - Monte Carlo decks with one fixed seed repeat the same draws.
     - serious
     - Every deck's seed is the base seed plus the index of its first sample, written in the deck text.
     - Monte Carlo, not built yet
   * - 6
     - Three stage counts leave one degree of freedom, so the 1/sqrt(N) check held for true slopes of 0 and -1 alike.
     - serious
     - The slope is weighted by the known sampling error of log sigma; the claim holds when the 95% interval contains -0.5 and excludes 0.
     - Monte Carlo, not built yet
   * - 7
     - The timed path loaded the loop net with counter flip-flops that the ngspice ring lacked, an 18% error against a 10% bound.
     - serious
     - The loop net drives a buf_1 tap with 5 fF in every ring deck and in the STA netlist.
     - the tap in ``ring_netlist`` and ``test_ring_netlist`` in tests/test_kit.py; the timed-path gate comes with OpenSTA ring timing, not built yet
   * - 8
     - CI could not end within 60 minutes with the eleven-corner library.
     - serious
     - CI characterises at tt_025C_1v80 and tt_120C_1v65 only; the eleven corners are built by ``make study``.
     - CI wall time in doc/figures.rst
   * - 9
     - The library budget left out most transients.
     - serious
     - Setup and hold on 3 x 3 slews with the bisection inside one deck, budget restated.
     - dfxtp_1 characterisation, not built yet
   * - 10
     - With the ss reference patch the calibrated error at the reference point is zero, so the fault was not caught.
     - serious
     - The calibrated form is defined exactly, and the fault is caught by comparing F0 with a second tt simulation.
     - calibrated fit and fault ss_reference, not built yet
   * - 11
     - With Vt free the baseline fits any short-channel device, so it could never show a departure.
     - moderate
     - Vt comes from DC device runs at each temperature and only K is fitted; the free fit is shown beside.
     - physics baseline, not built yet
   * - 12
     - A reader that counts half-periods fails the agreement rule on the ring and is caught by a rejection, not by its value.
     - moderate
     - The reader is tested on a waveform of exactly 50% duty and known period, asserting the value, and against the ngspice ``.meas`` period of nand2_1_n11_f1.
     - tests/test_period.py and the fault half_period in signoff/tvfit.toml
   * - 13
     - A Dask worker with another ngspice or kit stored results under the client's key.
     - moderate
     - The worker reports its ngspice version and the hashes of the files it read, and a mismatch fails the job.
     - Dask scheduler, not built yet
   * - 14
     - ``reset`` was thought to reload the models at every point.
     - not a fault
     - none needed; two measurements gave 15 to 51 ms per reset
     - model load share in doc/figures.rst

Second review
-------------

A second reading of the plan against the requirements gave three more cases. Each row gives the shortest run that shows it and where it stands.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - One conditional arc per input pin leaves real paths untimed. For a21oi_1 pin B1 at tt_025C_1v80 (50 ps input, 5 fF), cell_rise is 105.9 ps with A1, A2 = 00, 133.2 ps with 01 and 155.8 ps with 10, so an arc written only for the slowest state has a ``when`` that is false in a design that ties A1 low. mux2i_1 pin S is negative unate with A0, A1 = 01 and positive unate with 10.
     - serious
     - Every input pin gets one arc for each sensitising side state, with its own sense and ``when``. The unconditional arc at the slowest state for unknown side states comes with the first cell that has several states.
     - ``test_every_side_state_of_a21oi_b1_gets_its_own_arc`` in tests/test_review_cases.py (the run that gives the figures); the unconditional arc stands on signoff/pending as library:unconditional_arcs
   * - 2
     - In a nand2_4 ring the nand2_1 enable drives a fourfold input, so its delay and mismatch weigh more at N = 11 than at N = 31, which tilts the 1/sqrt(N) slope and the linearity scores. ``python3 -m crossring_tvfit period nand2_4_n11_f1 nand2_4_n31_f1 nand2_1_n11_f1 nand2_1_n31_f1`` at 60 C and 1.80 V gave 1.1304 and 2.9851 ns for nand2_4, so each nand2_4 stage adds 92.7 ps to the period and the enable with the tap takes 203 ps, 2.2 stages: 18% of the period at N = 11 and 6.8% at N = 31. The nand2_1 rings (1.1727 and 3.2268 ns) give 1.4 stages.
     - serious
     - The enable gate must match the stage cell (nand2_4 in nand2_4 rings) in the sweep, Monte Carlo and STA netlists.
     - ``test_enable_gate_and_loop_dummies_match_the_ring`` in tests/test_kit.py for the sweep netlist; the Monte Carlo and STA netlists are not built yet, and the rule stands on signoff/pending as study:enable_gate until they are
   * - 3
     - Liberty at eleven corners covers only two of the 33 linearity points, so OpenSTA cannot time the ring where the study scores it (30 C and 1.70 V, for example).
     - moderate
     - ``make study`` must write one Liberty file per fit-grid point, with the library budget resized; CI keeps its two-corner sample.
     - eleven-corner and fit-grid libraries, not built yet; listed on signoff/pending as library:fit_grid_corners

Review of the first landing
---------------------------

The first landing was run on a clean clone and its tables and ring periods were compared with independent decks. The cases below were found by reading the code and shown with short runs. Each test named here was run against the code before its fix and failed there, except ``test_committed_sweep_keys_are_reproduced``, which guards the committed keys and passed before and after.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The leakage deck ran ``op`` at the default gmin of 1e-12 S, which puts about 1.85 pA through every reverse-biased junction at 1.8 V. nand2_1 at tt_025C_1v80 with both inputs low was written as 3.334 pW against 0.0177 pW at gmin 1e-18 S, and the second simulation ran at the same gmin, so it agreed with the wrong figure.
     - serious
     - Leakage is measured at gmin 1e-21 S, below which the nand2_1 figures move by less than 0.04% at 25 C and 120 C, and a supply current under 100 times what gmin alone carries through the cell's junctions fails the cell. The second simulation runs at 1e-24 S. The leakage deck runs once per cell and corner, not once per refinement round.
     - ``test_leakage_deck_runs_at_low_gmin``, ``test_leakage_of_a_deck_at_default_gmin_is_refused``, ``test_leakage_just_either_side_of_the_gmin_floor`` and ``test_leakage_runs_once_per_cell_and_corner`` in tests/test_charlib.py; ``test_second_simulation_refuses_leakage_at_default_gmin`` and ``test_leakage_of_nand2_1_with_both_inputs_low_at_25c`` in tests/test_library_figures.py
   * - 2
     - The slew derate was applied the wrong way round and falling ramps took the rise thresholds. With derate 0.5, 20 to 80% and an index slew of 0.6 ns the deck drove 1.2 ns between the thresholds where Liberty means 0.3 ns, and a measured 25 ps was written as 12.5 ps where Liberty needs 50 ps. No sky130 number changed, because every sky130 header has derate 1 and equal thresholds.
     - moderate
     - A ramp takes the index slew times the derate between the slew thresholds of its own edge, and a written slew is the measured threshold time divided by the derate.
     - ``test_deck_ramps_take_slew_times_derate_between_their_own_thresholds``, ``test_written_slew_is_threshold_time_over_derate`` and ``test_falling_output_slew_between_fall_thresholds`` in tests/test_charlib.py
   * - 3
     - ``check-unseen`` matched names against the characterisation report and never read the values of the written Liberty. A copy of the 25 C library with every cell_rise value of the A arc multiplied by 10 passed.
     - serious
     - The report keeps the unseen stimuli and their simulated values, and the gate interpolates each table that it reads from the written file at those stimuli, in the file's own units.
     - ``test_tenfold_cell_rise_fails`` and ``test_command_fails_on_tenfold_table`` in tests/test_gates.py
   * - 4
     - A candidate whose step qualification failed kept its 163 old sweep rows and their keys, while results/qualification.csv said that it did not oscillate.
     - moderate
     - The records of every candidate that the sweep attempted are replaced. A candidate with no qualified step gets one row per grid point with no period, no key and the reason, and such rows are never reused.
     - ``test_unqualified_candidate_leaves_no_stale_rows`` in tests/test_sweep.py
   * - 5
     - A model file edited while a deck waited in the queue was cached under the key computed at queueing, so a 3k result was later served for 1k.
     - serious
     - The key is computed again when the deck finishes, and a deck whose key changed fails and is not cached. The file digest memo also follows inode and ctime, and a file changed in the last 2 s is hashed again on every use.
     - ``test_input_edited_in_queue_fails_and_is_not_cached`` and ``test_digest_follows_edit_that_keeps_size_and_mtime`` in tests/test_pool.py
   * - 6
     - An interrupt ran the whole queue to the end and then discarded it (13.6 s to return for 5 decks of 3 s interrupted at 4.5 s, one entry cached).
     - moderate
     - On an interrupt the pool cancels the queue, ends every worker's process group with its ngspice, caches the decks that had finished and returns at once. The sweep writes the records of every finished candidate after each one.
     - ``test_interrupt_of_parent_cancels_queue_and_keeps_finished`` and ``test_interrupt_of_process_group_cancels_queue_and_keeps_finished`` in tests/test_pool.py; ``test_finished_candidates_are_written_before_an_interrupt`` in tests/test_sweep.py
   * - 7
     - File labels in the key came from resolved paths, so a PDK_ROOT whose sky130A is a symbolic link gave other keys for the same bytes and every committed row was simulated again.
     - moderate
     - Files are labelled by their absolute path with links kept and hashed by content. The labels of a tree without links are unchanged, so the committed keys still hold.
     - ``test_key_of_kit_through_link_equals_plain`` in tests/test_pool.py; ``test_committed_sweep_keys_are_reproduced`` in tests/test_sweep.py
   * - 8
     - ``sweep --no-cache`` reported 163 points measured, exited 0 and left results/frequencies.csv unchanged.
     - moderate
     - ``--no-cache`` stops the cache and the records from being read, and the records are written whenever a sweep ran.
     - ``test_no_cache_sweep_ignores_and_writes_records`` in tests/test_sweep.py
   * - 9
     - Test inputs of many lines (decks, records, LEF and netlist text) were written inside the test files.
     - minor
     - They are kept in tests/cases/, each named for what it holds, with an index in its README.
     - ``test_long_inputs_live_in_cases`` in tests/test_cases_layout.py

Review of the 30-candidate landing
----------------------------------

The landing of all 30 ring candidates (commit 89e73dc) was run on a copy of main, and each case below was shown there by a short run. Each test named here was run against the code of 89e73dc and failed there, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Keys followed the spelling of PDK_ROOT. With a trailing slash on PDK_ROOT, or with the project in a folder ``proj`` and the kit beside it in ``proj-pdk``, none of the 160 committed decks and none of the 10 resimulation rows had their committed keys, because the path tokens were put in by text replacement, the project root first.
     - serious
     - Both roots are taken through ``os.path.abspath`` and replaced only as whole path components, the longer root first where one lies inside the other. A Dask worker puts back its own roots the same way. Keys of the plain spelling are unchanged.
     - ``test_key_is_the_same_for_every_spelling_of_a_root``, ``test_key_is_the_same_in_every_layout``, ``test_path_that_only_starts_with_a_root_is_left_alone``, ``test_dask_worker_with_its_own_spelling_of_the_roots``, ``test_committed_keys_with_a_trailing_slash_on_the_kit`` and ``test_committed_keys_in_other_layouts`` in tests/test_keys.py; the cases of a project inside the kit folder and of a TVFIT_ROOT spelled with a trailing slash, a doubled slash or a ``.`` passed before and after and guard the fix
   * - 2
     - A sweep rewrote another candidate's garbled row. The frequency row ``a21oi_1_n11_f1,fit,60,1.8,4.87``, cut short after its frequency, was written back padded by ``sweep nor3_1_n31_f1``, which exited 0, and the study then read 4.87 Hz and moved the candidate's temperature score from 59.78 to 706.5 C². A row with one field too many failed only after the whole candidate had run.
     - serious
     - Before any deck runs, the sweep reads the frequency, qualification, partial, deck time and sweep command tables, each with its own reader (exact header, one field per column, the table's own row rules), and stops with exit status 2, naming the file and line. Every writer reads the table on disk the same way first and refuses to rewrite one that does not read cleanly.
     - ``test_garbled_table_stops_the_sweep_before_any_deck`` (one case per table, and the two rows of the issue), ``test_writers_refuse_a_garbled_table`` and the header cases in tests/test_sweep.py
   * - 3
     - SIGTERM and SIGHUP left workers running. A pool of two workers given six 3 s decks and sent SIGTERM at 1.5 s ended with -15, while its workers stayed alive and ran the remaining decks, whose results were lost. With 40 s decks both ngspice runs outlived the parent, for SIGTERM and SIGHUP alike.
     - serious
     - While a pool or a ``tvfit`` command runs in the main thread, SIGTERM and SIGHUP raise an interrupt that names the signal, so they take the stop path of Ctrl-C: the queue is dropped, every worker's process group is killed with its ngspice, and the finished decks are stored. The handlers found at the start are put back, an ignored SIGHUP stays ignored, and ``tvfit`` exits with 128 plus the signal number.
     - ``test_stop_signal_of_parent_kills_every_worker_and_its_ngspice``, ``test_stop_signal_in_a_command_ends_it_with_the_signal_status`` and the SIGTERM and SIGHUP cases of the two interrupt tests in tests/test_pool.py; the SIGTERM and SIGHUP cases of ``test_interrupt_cancels_queued_futures_and_keeps_finished`` and ``test_interrupt_kills_ngspice_running_on_a_loopback_worker`` in tests/test_pool_dask.py; ``test_sweep_stopped_by_sigterm_keeps_its_finished_decks`` in tests/test_sweep.py. ``test_ignored_hangup_stays_ignored_and_handlers_come_back`` passed before and after and guards the fix
   * - 4
     - A ``.spiceinit`` in HOME changed results under the same key. One nand2_1_n11_f1 point at 60 C and 1.80 V gave 1.17266042e-9 s with an empty HOME and 1.17274674e-9 s (7.4e-5 relative) with ``option method=gear`` in ``~/.spiceinit``.
     - moderate
     - Every ngspice run that makes a result is started with ``-n``, which leaves out the user's init file and still reads the system spinit. With an empty HOME the committed deck gave bit-identical crossings with and without ``-n``, so no key changed.
     - ``test_user_spiceinit_leaves_the_entry_unchanged`` in tests/test_keys.py
   * - 5
     - An installed tvfit wrote into site-packages. After ``pip install .``, ``tvfit report`` run from a work folder took its records and wrote its report below the package's location, because the project root came from the package's own path.
     - moderate
     - The project folder is the one that ``--root`` names, else ``TVFIT_ROOT``, else the current folder. The package list takes every subpackage. The loopback cluster gives its workers its own project folder and the folder of its own package. ``make installed`` installs the package into a fresh virtual environment and runs ``tvfit report`` on a copy of the committed records in a temporary folder.
     - tests/test_root.py, whose ``installed`` test ``make test`` runs after the install (on an install of 89e73dc it failed on its first read of the records), and whose ``test_current_folder_by_default`` passed before and after; ``test_workers_take_the_project_folder_and_package_of_the_loopback`` in tests/test_loopback.py, which was run against the loopback of commit a6e1736, before its fix, and failed there
   * - 6
     - The loopback cluster had a lifetime in seconds (``--seconds 300`` in ``make pools``), so a slow machine could cut the pool comparison.
     - moderate
     - The loopback holds no time limit. Its start-up ends when the scheduler has written its address and the workers have joined, and fails when the scheduler or a worker process exits first. The command runs for as long as it takes, and the cluster stops when the command ends or when the loopback gets an interrupt, SIGTERM or SIGHUP, after the command has been sent SIGTERM and has ended.
     - ``test_clock_far_ahead_cuts_nothing``, ``test_seconds_option_is_refused`` and ``test_stopped_loopback_ends_its_command_and_cluster`` in tests/test_loopback.py
   * - 7
     - doc/figures.rst named its CI run only in a commit message, so the file alone could not be traced to the run that made its figures.
     - moderate
     - ``figures`` writes its own command line and the last commit that changed the record files, with a note when they hold uncommitted changes. .ci/run prints its commit first, every section taken from a CI log names that commit, and a log with no such line, two of them or a garbled one is refused. The study page names the commit of its records in the same way.
     - ``test_figures_name_their_command_and_the_commit_of_the_records``, ``test_ci_log_sections_name_the_commit_of_the_log``, ``test_ci_log_sections_refuse_a_missing_repeated_or_garbled_commit`` and ``test_ci_run_prints_the_commit_line_first`` in tests/test_figures.py; ``test_page_notes_uncommitted_records`` and ``test_page_outside_a_checkout_says_so`` in tests/test_study_page.py
   * - 8
     - ``sweep A A`` ran A twice and, on the second pass, rewrote A's qualification rows with an empty step, so an interrupt there left a swept candidate without a qualified step.
     - moderate
     - A candidate named more than once, also in two spellings that parse to the same name, is refused with exit status 2 before anything runs or is written.
     - ``test_candidate_named_twice_is_refused`` in tests/test_sweep.py
   * - 9
     - A Dask deck that killed its worker every time was reported as cut on every sweep and never became a failed point, so its candidate could never finish.
     - moderate
     - A deck whose Dask worker dies is submitted once more. The pool counts the deaths itself, adding every death that the scheduler reports, and at two the deck is a failed deck, not a cut one, whose reason names the workers. It is not cached. A scheduler left without workers is still a cut.
     - ``test_deck_that_kills_its_worker_twice_fails_and_is_not_cut``, ``test_deck_whose_worker_died_once_runs_again_and_is_stored``, ``test_scheduler_that_runs_a_deck_again_itself_gets_no_further_attempt`` and ``test_deck_whose_only_worker_died_is_cut_once_no_worker_is_left`` in tests/test_pool_dask.py; ``test_deck_that_killed_its_workers_gives_failed_points`` in tests/test_sweep.py, which passed before and after, shows that the sweep writes such a deck's points as failed points with the reason
   * - 10
     - Ties were settled by two orders. The exhaustive search gave a tie to the triple first in menu order and the selection to the first name in alphabetical order, while the manual said only "then to the names".
     - minor
     - One rule serves both. Values within 1e-9 relative of the lowest tie and go to the next measure, and a tie left after the last one goes to the names in alphabetical order, a triple's three names being sorted and compared as a tuple. The manual states the rule once, under Selection.
     - ``test_tie_goes_to_the_sorted_names_of_a_menu_out_of_name_order`` in tests/test_study_search.py; ``test_tie_on_both_scores_goes_to_the_name_in_either_order`` in tests/test_study_selection.py, which passed before and after, because the selection already went by name

Review of the methods and pair-deck landing
-------------------------------------------

The landing of the study methods and the pair decks (commit d679e35) was tried on a clean clone as a new user would try it, and each case below was shown there with a copy. Each test named here was run against the code of d679e35 and failed there, unless the row names it as a guard.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A sweep deck that failed without being cut (inputs changed while it waited or ran) beside a retry of another deck that was cut left its rows in sweep_partial.csv with an empty key, and the next ``tvfit sweep`` stopped with ``sweep_partial.csv line 9: key '' is not a SHA-256 in hex``, so the sweep could not be resumed without editing the table. The stop message also counted the failed deck as finished.
     - serious
     - A deck is written to the partial table only when every one of its points has a key. A deck or retry that failed without a cache entry is left out and runs again in the next sweep, and the stop messages of the sweep and of the qualification count only the decks that were kept.
     - ``test_failed_deck_beside_a_cut_retry_runs_again``, ``test_failed_deck_beside_a_sigterm_in_the_retry_pass_runs_again``, ``test_failed_retry_keeps_its_deck_out_of_the_partial_table`` and ``test_failed_qualification_deck_beside_a_cut_one_is_not_counted`` in tests/test_sweep.py
   * - 2
     - A failed row of a pair deck was labelled with the acceptance rule of the alternating-rails decks (``periods>=3 spread<=5e-05 estimate=1.25``), because the label followed whether the row had a key.
     - minor
     - Every row of a sweep deck or its retry carries the pair acceptance, a failed row included. Rows of a candidate without a qualified step carry none, because no deck made them. No committed row carried the wrong label (the one failed row of results/frequencies.csv has a key), so no record was changed.
     - ``test_failed_pair_deck_rows_carry_the_pair_acceptance``, ``test_record_rows_of_a_failed_point_without_a_key_carry_the_pair_acceptance`` and ``test_unswept_rows_carry_no_acceptance`` in tests/test_sweep.py
   * - 3
     - The coefficient file was read part by part. With the 80 to 120 C cell of the 1.85 to 1.95 V band rewritten as 80 to 102 C, ``tvfit estimate`` still answered at 60 C and 1.80 V with exit 0. ``report --coefficients FILE`` with one triple fitted rewrote FILE with that triple alone.
     - serious
     - The whole file is checked before any estimate. It is refused when a part's bounds are not the full range, one of the three supply bands or one of the nine cells, when a hierarchical triple lacks one of its 13 parts, when a triple lacks a method, or when the ring names of one triple differ between its rows. ``report --coefficients FILE`` writes FILE only when both triples are fitted, and otherwise leaves it as it was and exits with 1.
     - ``test_cell_bounds_of_the_review_refuse_the_file``, ``test_bounds_that_are_not_a_part_refuse_the_file``, ``test_hierarchical_triple_without_one_of_its_parts_refuses_the_file``, ``test_rings_of_one_triple_that_differ_between_methods_refuse_the_file``, ``test_reader_refuses_a_triple_without_one_method`` and ``test_report_with_one_triple_leaves_the_coefficient_file_alone`` in tests/test_study_estimate.py; ``test_report_without_a_triple_leaves_the_coefficient_file_alone`` failed on d679e35 only on the new wording and guards the fix
   * - 4
     - With RO1 and RO2 swapped, ``tvfit estimate 346546245.07 171148219.76 212454881.41`` printed T 6263.9 C and V -5.13 V and exited 0 with only the out-of-range note.
     - serious
     - Every row of the coefficient file carries a margin, the largest fit-grid error of its method (E_T and E_V for the sub-range method). An estimate outside 0 to 120 C and 1.65 to 1.95 V widened by the margins is refused with exit status 2 and a message that gives the widened range and the ring order of the file. Inside the widened range an estimate outside the study range keeps its note.
     - ``test_command_at_the_widened_limit`` (inside and outside each of the four limits for every method; the inside cases are guards), ``test_estimate_exactly_on_the_widened_limit_and_one_step_past``, ``test_swapped_rings_of_the_review_are_refused``, ``test_margins_are_the_largest_fit_grid_errors``, ``test_bad_margin_refuses_the_file`` and ``test_margins_that_differ_between_parts_refuse_the_file`` in tests/test_study_estimate.py
   * - 5
     - The pool compared a deck's inputs only after the deck had run, so one rewrite of a model file failed every queued deck after its full run.
     - serious
     - The file status taken when a deck is queued is compared when the deck starts, and a changed deck is refused before ngspice runs. The worker compares again when ngspice ends. A Dask worker compares its ``ngspice -v`` and the file digests with the key before it runs.
     - ``test_input_edited_while_the_deck_waits_is_refused_before_ngspice`` in tests/test_pool.py and the run-folder check of ``test_file_edited_between_key_and_run_fails`` in tests/test_pool_dask.py; ``test_input_edited_while_the_deck_runs_is_refused_after_it`` failed on d679e35 only on the wording and guards the check after the run
   * - 6
     - A failed pool run set the mark of a stop in progress, and only the start of an outermost signal guard cleared it, so a second pool run in the same process ignored SIGTERM.
     - moderate
     - A stop started by an exception holds SIGTERM and SIGHUP back only while the pool cleans up, then clears the mark and raises a signal that came meanwhile. Every pool run clears the mark of an earlier stop when it starts.
     - ``test_run_after_a_failed_run_in_the_same_guard_stops_on_sigterm`` and ``test_signal_held_back_during_the_stop_of_a_failed_run_is_raised_after_it`` (new helper, so not run on d679e35) in tests/test_pool.py
   * - 7
     - The resimulation read the qualification table with a reader of its own, which took the last row at a point, while the sweep's reader refused a qualified-step row without a period.
     - moderate
     - The resimulation and ``compare-pools`` replay the qualification from its rows as a resumed sweep does, every deck taken by its key, and refuse rows that the sweep would not write. The table reader refuses a run listed twice at one step and point.
     - ``test_failed_and_measured_pair_rows_at_one_point_are_refused``, ``test_two_measured_pair_rows_at_one_point_are_refused``, ``test_tight_row_is_judged_as_the_sweep_judges_it``, ``test_resimulation_refuses_a_qualification_the_sweep_would_run_again`` and ``test_resimulation_refuses_a_point_listed_twice`` in tests/test_resimulate.py; ``test_qualification_run_listed_twice_at_a_point_is_refused`` in tests/test_sweep.py; ``test_failed_pair_row_first_fails_the_step_in_the_sweep_too`` guards the fix
   * - 8
     - No deck record held CPU time. The sweep deck table kept wall times of decks that ran up to 32 at once on 8 cores, and ``figures`` called them core-hours.
     - serious
     - ngspice is reaped with ``os.wait4``, and every cache entry, sweep deck row and library report carries the user plus system time of the ngspice process. ``figures`` takes core time from CPU time where a deck has it and says how many hours rest on wall times. The committed deck rows keep their rows with the CPU time empty.
     - ``test_cpu_time_of_a_ring_deck_matches_the_rusage_of_children`` and ``test_pool_adds_up_the_cpu_time_of_the_decks_it_ran`` in tests/test_pool.py; ``test_dask_entry_equals_local_entry`` in tests/test_pool_dask.py; ``test_deck_rows_carry_the_cpu_time_of_the_entry`` in tests/test_sweep.py; ``test_core_time_is_cpu_time_where_a_deck_has_it``, ``test_model_load_is_the_cpu_time_of_the_load_only_runs`` and ``test_library_section_gives_wall_and_cpu_time_of_each_corner`` in tests/test_figures.py
   * - 9
     - The sweep ran as many decks at once as ``--jobs`` said, up to 32 on 8 cores, and nothing recorded it.
     - moderate
     - ``--jobs`` defaults to the cores of the process's affinity mask and must be 1 or more. A sweep refuses more jobs than cores with exit status 2 unless ``--oversubscribe`` is given, which sweep_runs.csv records. On a Dask cluster the sweep refuses a host whose worker threads exceed the cores its workers may use.
     - ``test_sweep_refuses_jobs_above_the_cores``, ``test_jobs_must_be_a_whole_number_from_one``, ``test_run_table_says_whether_the_sweep_was_oversubscribed`` and ``test_cores_are_those_of_the_affinity_mask`` in tests/test_cores.py; ``test_sweep_refuses_dask_workers_above_the_cores_of_their_host`` in tests/test_pool_dask.py; ``test_sweep_commands_say_whether_they_were_oversubscribed`` in tests/test_figures.py; ``test_jobs_default_to_the_cores`` guards the default
   * - 10
     - The unit suite ran in one process while CI had every core (1,689 tests, 867 s at d679e35 on a shared 8-core machine), and it could not simply run in parallel, because 216 tests wrote into the checkout's build/ (generated model files, merged netlists, cache and run folders). Five ngspice tests took 650 of 1,010 s. pytest-xdist's ``-n auto`` also counts every core of the machine once psutil is installed, and so ignores taskset.
     - moderate
     - ``make unit`` runs pytest-xdist with one worker per core of the affinity mask, then the nine interrupt tests in one process. Every test gets its own project folder with a copy of build/extracted, tests that need the committed records and their history take a copy of the checkout, and a test that points the project root at the checkout fails. The ring tests of the fingers proof, the discarded first period, the pair against a fine reference and the section file use N = 3 rings with the same checks, and no test runs more than one ngspice at a time.
     - ``test_test_runs_in_a_fresh_project_folder_outside_the_checkout``, ``test_module_fixture_runs_outside_the_checkout``, ``test_test_that_points_the_root_at_the_checkout_fails``, ``test_checkout_copy_holds_the_working_tree_at_its_commit`` and ``test_auto_worker_count_follows_the_cores_the_suite_may_use`` in tests/test_parallel.py; the CI times of the closing runs
   * - 11
     - The study page gave only the population deviation of the held-out errors about their mean, which hides a bias: for the selected triple the mean error is -0.505 C and +1.302 mV (full range) and -0.127 C and +0.352 mV (hierarchical) beside deviations of 1.408 C, 4.046 mV, 0.171 C and 0.428 mV (doc/study.rst as its own command regenerated it from the committed records).
     - moderate
     - The page and the report give the mean, the deviation about the mean and the root-mean-square error for both triples, every method and every sub-range, and say that the deviation is taken about the mean.
     - ``test_known_bias_in_every_method_row``, ``test_known_bias_in_the_table_of_the_search``, ``test_known_bias_by_sub_range`` and ``test_page_says_the_deviation_is_taken_about_the_mean`` in tests/test_study_page.py on the hand case of tests/cases/biased_triple.py; ``test_known_bias_in_the_method_lines`` and ``test_ranking_gives_the_rms_beside_the_deviation`` in tests/test_study_report.py; ``test_moments_of_two_errors`` and ``test_rms_is_mean_and_deviation_in_quadrature`` in tests/test_study_tables.py
   * - 12
     - study/page.py and study/report.py imported each other.
     - minor
     - What both use (the pending key, the rows of the paper's Table IV and the figure cells) is in study/tables.py, which imports neither.
     - ``test_package_imports_form_no_circle`` and ``test_shared_tables_import_neither_page_nor_report`` in tests/test_study_tables.py
   * - 13
     - Found while these cases were repaired: the unit suite compared the text of results/coefficients.csv with a file written afresh, and on a machine whose OpenBLAS picks the SkylakeX kernels the last digits differ (up to 2.1e-12 relative between the committed file and one written on this machine from the committed records), so the suite of d679e35 failed there with ``results/coefficients.csv is stale``.
     - serious
     - Text fields are compared exactly and numbers to 1e-9 relative.
     - ``test_committed_coefficients_match_the_committed_records``, ``test_coefficient_number_just_either_side_of_the_bound`` and ``test_coefficient_file_that_differs_otherwise_does_not_match`` in tests/test_study_page.py
   * - 14
     - Found after landing: a reading 1e-5 off the records in one ring at the worst fit-grid point was refused.
     - moderate
     - The limits add each method's allowance for 1e-5 in every ring.
     - ``test_a_reading_error_of_one_ring_at_the_worst_fit_grid_point_is_answered`` in tests/test_study_estimate.py
