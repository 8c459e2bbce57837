crossring_tvfit reference manual
================================

crossring_tvfit simulates ring oscillators and characterises standard cells of sky130_fd_sc_hd with ngspice. Every number it writes comes from its own ngspice runs with the kit's combined device models (``libs.tech/combined/sky130.lib.spice``) and the cell netlists that ``signoff extract`` writes from the kit's layouts with coupling capacitance (build/extracted/).

Simulation layer
----------------

Decks
~~~~~

Decks are Jinja2 templates in crossring_tvfit/decks/. Each deck includes the models once and visits its points in one ngspice session. For each point the supply is set with ``alterparam`` followed by ``reset``, and the temperature is set with ``option temp`` after the ``reset``, because ``reset`` drops an earlier temperature option. A behavioural source with the value ``temper`` and the supply node are written into every raw file, and a point whose readback differs from the request by more than 1e-6 C or 1e-6 relative is a failed point.

.. list-table::
   :header-rows: 1

   * - template
     - use
   * - ring_sweep.sp.j2
     - one ring candidate over a list of (T, V) points
   * - characterise.sp.j2
     - one cell arc over a list of (input slew, load) points
   * - leakage.sp.j2
     - one cell over every input state, by operating point
   * - threshold.sp.j2
     - the ring cells' nfet and pfet over a list of temperatures, by DC sweep of the gate

Every deck reads its process section through a file generated from the kit's combined library (``kit.section_models``), for example build/models/sky130A_tt.spice for tt, and names the section in a comment. The file holds the section's ``.param`` lines and its ``.include`` lines with every path made absolute, read from the combined file on every use, and its first line names the combined file and the section. Loading the section with ``.lib`` on the combined file costs far more, because ngspice then parses every section of the file to keep one. The load-only deck of nand2_1_n11_f1 (its control block cut to quit) took 5.6 to 8.0 s of ngspice CPU time through ``.lib`` and 0.47 to 0.66 s through the generated file, in five runs each with ngspice 45 on a shared machine. A ring point of that candidate at 60 C and 1.80 V gives bit-identical crossing times either way, and ``test_ring_point_is_bit_identical_through_lib_and_generated_file`` in tests/test_models.py requires the same of nand2_1_n3_f1.

The file is written only when its text changes, and then replaced whole, so parallel runs can share it. A missing combined file, a section that is missing, appears twice or has no ``.endl``, a section line other than a comment, ``.param`` or ``.include``, and an included file that does not exist each stop the deck with an error.

The ring sweep decks include every cell (stage, enable gate and tap) from build/merged/, in which crossring_tvfit/fingers.py has merged the parallel fingers of the extracted netlist. Devices are parallel when they share the drain, gate, source and bulk nets (a finger with drain and source exchanged counts as parallel), the model, w and l, and every other parameter apart from ad, as, pd and ps. Each such group becomes one instance with m equal to the count of its fingers, under the name of the first finger. The m of a subcircuit instance reaches the BSIM4 device inside the kit's subcircuit and scales its junction charge along with everything else (a one-device operating point in ngspice 45 with m=4 gives four times the drain junction capacitance of m=1 at the same ad), so the merged instance carries the areas and perimeters summed per terminal over its fingers and divided by m. nand2_4 drops from 16 devices to 4 and o21ai_2 from 12 to 6, while the other cells of the ring decks have no parallel fingers. A merged file starts with a comment that names its source, and it is written again only when its text changes. An instance line that cannot be read stops the deck with the file and line.

Characterisation, leakage and threshold decks keep the extracted netlist, because signoff simulates that netlist and the leakage floor counts its junctions. Monte Carlo decks must keep it as well, because a merged instance draws one mismatch value for all of its fingers. A Dask worker that does not share the project folder needs build/merged/ beside build/extracted/.

The merge is proven for the N = 3, F = 1 ring of every ring cell at 60 C and 1.80 V by ``test_merged_ring_period_matches_the_extracted_ring`` in tests/test_fingers.py. That ring holds the same cells as the rings of the menu (the ring cell, its enable gate and the tap). Two decks that differ only in their netlists run afresh, one after the other, at a 0.5 ps step and reltol 1e-6, and their periods must agree within 1e-6. At N = 3 the merged period of nand2_4 lay +2.72e-7 from the extracted one and that of o21ai_2 +5.28e-7, within 2e-8 of the N = 11 differences below, and the other cells gave 0. Two planted merge errors each failed the N = 3 test of nand2_4 and o21ai_2 by four orders of magnitude or more. Junctions of a turned finger kept on the wrong terminal moved the nand2_4 period by 1.95e-2 and the o21ai_2 period by 9.1e-3, and junction areas not divided by m moved them by 0.33 and 0.10. The figures below come from two runs of the earlier form of the test, with the N = 11 rings, on two workers of an 8-core machine shared with other runs. The periods were the same in both runs. Decks of cells without merges ran up to 17% apart in time, so the times are given as ranges. Deck times include about 7 s of model loading, and the analysis time is the one ngspice reports.

.. list-table::
   :header-rows: 1

   * - cell
     - merged period (s)
     - relative difference
     - deck time, merged / extracted (s)
     - analysis speed-up
   * - nand2_1
     - 1.1726358575e-09
     - 0
     - 13 to 16 / 13 to 15
     - 1.0
   * - nand2_4
     - 1.0309365175e-09
     - +2.60e-07
     - 12 to 14 / 33 to 34
     - 3.2 to 3.3
   * - nor3_1
     - 2.7696967377e-09
     - 0
     - 31 to 32 / 27 to 36
     - 0.85 to 1.16
   * - o21ai_2
     - 2.2292660867e-09
     - +5.21e-07
     - 22 to 33 / 48 to 56
     - 1.9 to 2.4
   * - a21oi_1
     - 2.0525326998e-09
     - 0
     - 27 to 32 / 28 to 33
     - 0.96 to 0.98
   * - mux2i_1
     - 1.9001311785e-09
     - 0
     - 35 to 41 / 32 to 36
     - 0.88

Job pool and cache
~~~~~~~~~~~~~~~~~~

A job is one deck. The pool runs jobs in a local process pool, each in its own folder under build/runs/ with one ngspice thread. Work is bounded by counts of points, periods and retries, never by time. The parent passes every entry to the caller as soon as it is read from the cache or stored, with the local pool and with Dask alike, and a failed deck is never passed on. Each worker leads its own process group, so a Ctrl-C at the terminal reaches only the parent. On an interrupt, whether from the terminal or sent to the parent alone, the pool drops the queued decks, kills the process group of every worker together with its ngspice run, stores the decks that had already finished and raises the interrupt at once. SIGTERM and SIGHUP take the same path, with the local pool and with Dask alike, while a pool or a ``tvfit`` command runs in the main thread, and the pool then raises ``Stopped``, an interrupt that names the signal. The handlers found at the start are put back at the end, and a signal that was ignored at the start (SIGHUP under ``nohup``) stays ignored. Once a stop has begun, a further SIGTERM or SIGHUP is ignored, so that it cannot cut the stop short. A stop that an exception began (a failed cache write or an error in the caller's callback) ignores the signal only while the pool cleans up, and a SIGTERM or SIGHUP that arrived meanwhile is raised as ``Stopped`` once the cleanup has ended. Every pool run clears the mark of an earlier stop when it starts, so a caller that caught a failed or stopped run and starts another in the same process can still stop it. A ``tvfit`` command stopped in this way prints the name of the signal and exits with status 128 plus the signal number (143 for SIGTERM, 129 for SIGHUP). It does not end by the signal itself.

A result is cached under build/cache/ by the SHA-256 of the deck text, the extraction request, the contents of every file the deck reads (followed through ``.lib`` sections and ``.include``), the output of ``ngspice -v`` and the crossing extraction's version (``frequency.CROSSING_VERSION``). Each file is labelled by its absolute path as written, with symbolic links kept. Before hashing, the project root and ``$PDK_ROOT`` are replaced by the tokens ``$ROOT`` and ``$PDK_ROOT`` in the deck text, in the labels and in the text of every file read, so a clone elsewhere or a kit reached through a link gets the same keys. The files matter here because the generated model files name the kit's files by absolute path. Both roots are taken as ``os.path.abspath`` gives them, so a trailing slash, a doubled slash, a ``.`` or a ``..`` component gives the same keys. A root is replaced only as whole path components, so with the project in /x/proj the paths /x/proj-pdk and /x/projects are left as they are. Where one root lies inside the other, the longer one is replaced first. An entry holds only what the run produced: threshold crossing times, the readback range of temperature and supply, integrals of the input current, the exit status and ngspice's own error lines. Periods, delays and acceptance are computed from the entry on every read.

ngspice is started with ``-n``, so it reads no ``.spiceinit`` of the user, while the system ``spinit`` with its code models is still loaded. A ``.spiceinit`` in HOME can set the integration method and so change a result without changing the key. The figures that follow come from the resimulation's one-point deck of nand2_1_n11_f1 at 60 C and 1.80 V, run in ngspice 45 on 20 December while ``-n`` was added. With ``option method=gear`` in the ``.spiceinit`` the period moved by 7.4e-5. With an empty HOME, the crossing times were bit-identical with and without ``-n``. ``test_user_spiceinit_leaves_the_entry_unchanged`` in tests/test_keys.py runs the same deck under both HOMEs with ``-n`` and requires equal entries.

The key is computed when a deck is queued, but ngspice reads the files when the deck starts. The device, inode, size, mtime and ctime of every file that the deck reads are therefore noted when the deck is queued, and the worker compares them again just before it starts ngspice. A deck whose files changed while it waited is refused without running, so one rewrite of a model file costs no full run of the decks queued behind it. The worker compares them once more when ngspice has ended, and a deck whose files changed while it ran fails. A file that was edited and restored keeps its digest but not its ctime, so it counts as changed. Neither kind of deck is cached. File digests are kept in memory while the inode, size, mtime and ctime of the file stay the same. A file changed in the last 2 s is hashed again on every use, because an edit within the timestamp resolution of the file system keeps all four.

A file that is edited and restored while the deck waits or runs gets its old digest back, so the key alone cannot show that ngspice read the edited text. The parent therefore also records the device, inode, size, mtime and ctime of every input when the deck is queued, and the deck fails uncached, naming the file, when any of them differs after the run. A restore of both the content and the mtime still leaves a new ctime.

Only a run that ngspice ended by itself is cached. A run ended by a signal or an interrupt, a missing input file, an input changed after queueing, an unusable raw file or a failed cache write is reported as failed and runs again next time. A failed point never gets a value. A run ended by SIGKILL, SIGTERM, SIGINT, SIGHUP or SIGQUIT, or whose local worker died, is also marked as cut, because it was stopped from outside (an operator's ``pkill``, the OOM killer) and says nothing of the deck. On Dask a scheduler left without workers counts as a dead worker. Any other signal, such as SIGSEGV, is ngspice crashing on the deck and is an ordinary failure. When a local worker dies, the pool kills the process group of every worker, so that no ngspice run is left behind. ``--no-cache`` reads neither the cache nor the committed records. The library build then writes no cache entry either, while a sweep stores its fresh entries and writes its records as usual.

With ``--scheduler ADDRESS`` the same jobs are submitted to the Dask distributed scheduler at that address. Every worker must run one thread and be able to import crossring_tvfit. The deck is sent with the project root and ``$PDK_ROOT`` as tokens, which the worker replaces by its own roots as ``os.path.abspath`` gives them, so a worker that shares the file system writes its run folder under the same build/runs/. Beside the entry, the worker returns its own ``ngspice -v`` output and the SHA-256 of every file the deck reads, found from the deck on the worker's file system as the key finds them. The generated model files are read from the worker's own build/models/, which the worker does not write, so on a worker that does not share the client's file system a deck fails as an environment mismatch that names the missing file, unless the file is already there. The worker compares its ``ngspice -v`` output and the digests with those of the key before it starts ngspice, and does not run a deck whose environment already differs. The entry is stored only when these equal the inputs of the key and none of the files changed its digest, device, inode, size, mtime or ctime on the worker during the run. Otherwise the job fails as an environment mismatch that names the differing version line or file, and nothing is cached. An interrupt cancels the queued decks, keeps the finished ones and sets a Dask event of the run. On the worker, ngspice leads its own process group, and the task checks the event every 0.5 s while ngspice runs. When it is set, the task kills the group and the result is dropped. Because ngspice is not in its worker's process group, the loopback cluster also kills the groups left in each worker's session when it stops. A worker killed by other means leaves its running ngspice to end by itself. A deck whose worker dies while running it is submitted once more. When its worker dies again, the deck is a failed deck, not a cut one, whose reason names both workers, and it is not cached, because a deck that kills every worker it runs on would otherwise stop every sweep that reaches it. The pool keeps this count itself and adds every death that the scheduler reports, so a scheduler that already runs a task again after a death (``distributed.scheduler.allowed-failures`` above 0) gets no further attempt, and the reason then names only the last worker of each report. A scheduler that does not answer within 20 s, or that has had no worker for 60 s, fails the run. ``make test`` runs ``compare-pools`` on a cluster of two single-thread workers on 127.0.0.1 (``python3 -m crossring_tvfit.loopback``). Two nand2_1_n11_f1 decks at the committed qualified step are run afresh there and on two local processes, and the check fails unless the stored entries are identical but for their run times. It also fails when a worker exits or is replaced during the run. The loopback has no time limit. It waits until the scheduler has written its address and every worker has joined, and fails as soon as the scheduler or a worker process exits first. The command then runs for as long as it takes. The cluster stops when the command ends, or when the loopback gets an interrupt, SIGTERM or SIGHUP. In that case the command is sent SIGTERM and waited for, so that it stops its own decks first, and the loopback exits with status 128 plus the signal number. The loopback scheduler allows no failures, so that every worker death reaches the pool, and its workers run without a nanny, so a killed worker is not replaced.

Every entry holds two times of its ngspice run. ``seconds`` is the wall time from the start of ngspice to its exit. ``cpu_seconds`` is the CPU time of the ngspice process, user plus system, which the worker reads with ``os.wait4`` when it reaps the process, on a local worker and on a Dask worker alike. It includes the model load and any process that ngspice started and waited for, such as a ``shell`` command of the deck. The ``Total analysis time`` that ngspice prints is kept as ``analysis_seconds`` and never used as a CPU time, because it restarts at every ``reset`` and leaves out the load. A deck that waited for a core has a wall time above its CPU time, so only the CPU time gives core-hours. The three times are left out when two entries are compared. An entry written before ``cpu_seconds`` existed has none, and every table made from it leaves the CPU time empty.

``--jobs N`` sets the number of local ngspice processes and defaults to the cores that the command may run on, which ``os.sched_getaffinity`` gives. ``os.cpu_count()`` is not used, because it counts every core of the machine while ngspice inherits the affinity mask of the command, so under ``taskset -c 2-7`` six cores are there to share. A CPU quota of a container is seen by neither. A sweep refuses a ``--jobs`` above the cores with exit status 2 before anything is written, unless ``--oversubscribe`` is given, and the row of the command in results/sweep_runs.csv says whether it was. Parallel sweep commands share the cores between them, and neither sees the other, so two sweeps of ``--jobs 4`` on six cores run eight decks at once. Their decks then take longer in wall time, while their CPU time changes little. With ``--scheduler`` the workers do not run on the local cores, and ``--jobs`` has no effect on the sweep. The sweep then asks every worker for its host name and the cores of its own affinity mask, and refuses, unless ``--oversubscribe`` is given, when the worker threads of a host are more than the cores that its workers may use. That count is made once, as the sweep starts, so a worker that joins later is not checked. Other commands take ``--jobs`` as given.

Frequency measurement
~~~~~~~~~~~~~~~~~~~~~

Each crossing of VDD/2 on the ring node is taken from the cubic through the four samples around it, and from the quadratic through three samples in the first and last interval of a run.

A sweep point runs twice in one ngspice session, at the candidate's qualified step h and at h/2, with ``.option reltol=1e-5``, every step being taken at the maximum step. Both runs start from the settled state of the ring: every node of the ring starts at k vsup, where k is the level of that node in a settled run of the candidate at 60 C and 1.80 V, 0.1 period before a rising crossing of the loop net. The nodes are the nets of the ring (the stage outputs, the open outputs of the fan-out dummies and the tap output) and the inner nodes of every cell instance (xs1.a_27_47, for example), each set by its own ``.ic`` line. The settled run saves every node but writes only its last three estimated periods. With the inner nodes set, the first period of mux2i_1_n11_f1 at 60 C and 1.80 V lies within 4e-9 of the periods after it, and its largest offset over the three qualification points fell from 6.9e-3, with the ring nets alone, to 7.4e-4. The first rising crossing then comes about 0.1 period into the run. A candidate whose qualification shows a first period off its settled period by more than 1e-6 discards one period, counted from the first rising crossing, and every other candidate discards none. Two periods are measured after that, and they must agree within 1e-5. The window is 1.25 times the expected period times the discarded and measured periods plus 0.6. A run with fewer periods is run once more with twice the window, and its point fails if it still has fewer.

The period of the point is extrapolated from the two runs as (4 P(h/2) − P(h)) / 3, because the period error of a run at the maximum step grows as the square of the step. The relative difference d = (P(h) − P(h/2)) / P is the correction, not the error, and it is kept in the records. It must lie within a factor of 2 of the qualification's d at 60 C and 1.80 V scaled by (P_qualification / P)², because the step error follows h² over the period's edges. A point outside that is run again at h/2 and h/4, where the expected d is a quarter as large, and it fails if it is still outside. A point whose two measured periods disagree by more than 1e-5 in a sweep deck goes to the same retry, because at the maximum step that is as often step noise as settling. In the pilot, mux2i_1_n11_f1 had three such points at 4 ps (up to 1.5e-5 at 0 C and 1.70 V), while its runs at 2 ps agreed.

The qualification of each candidate runs these decks in turn, each from the records or the cache where its key matches:

.. list-table::
   :header-rows: 1

   * - deck
     - points
     - runs
     - gives
   * - estimate
     - 60 C, 1.80 V
     - one run at 2 ps and reltol 1e-4 from alternating rails, five estimated periods
     - the period that sizes the next decks
   * - settled
     - 60 C, 1.80 V
     - one run at 2 ps and reltol 1e-5 from alternating rails, eight estimated periods
     - the level k of every node
   * - pair, for h of 4, 2, 1 and 0.5 ps in turn
     - 60 C, 1.80 V; 120 C, 1.65 V; 0 C, 1.95 V
     - h and h/2 at reltol 1e-5 from the settled start, one period discarded
     - the pair periods, d and the first period of each run
   * - tight, after each pair deck
     - 60 C, 1.80 V; 0 C, 1.95 V
     - h/4 and h/8 at reltol 1e-6 from the settled start, one period discarded
     - the reference against which the pair is judged

The qualified step is the largest h whose pair extrapolation lies within 1e-5 of the tight extrapolation at both tight points. A reference at reltol 1e-4 could not judge that, because below 2 ps its error no longer follows the step. The settling choice comes from the pair runs at h/2: no period is discarded when the first period of all three lies within 1e-6 of the periods after it. The expected period of every sweep point comes from the model log P = a + b T + c log V through the three pair periods at the qualified step.

The points of a candidate, slowest first, are split into decks of at most 11 points (the 163 grid points over 16, rounded up), which makes 15 sweep decks of near-equal size. The section's own model files load in well under a second, so a small deck costs little and an interrupted one loses little.

The estimate deck and ``python3 -m crossring_tvfit period`` still run one step from alternating rails with the window of five estimated periods at 1.25 times the expected period, of which the first estimated period is discarded, and at least three full periods agreeing within 5e-5.

Sweep records
~~~~~~~~~~~~~

The sweep command writes the qualification rows of a candidate to results/qualification.csv when its qualification ends, and its study-grid rows to results/frequencies.csv when its sweep has finished. Every row of that candidate written before is replaced. A row is reused instead of a run when its key, candidate, point and acceptance rule match the deck that would be run. A deck whose short points were run again, or whose points of an outlying d were run again at half the steps, counts as reused when its other points match its own key and those points match the key of their retry deck. A deck is kept only when both kinds of retry have ended. Every row of a sweep deck or its retry carries the acceptance rule of the pair decks, a failed row included. A candidate whose step does not qualify gets one row per study-grid point with no period, no key and no acceptance rule, because no deck made it, and the reason (``no qualified step: ...``). A row without a key is never reused. When every candidate is done, one line is added to results/sweep_runs.csv. With ``--records FILE`` every other table is read and written beside FILE.

A sweep can be cut short and resumed in another session, with neither the cache nor the run folders kept. As soon as a sweep deck has finished or has been taken from the records, its rows are written to results/sweep_partial.csv, in the columns of the frequency table, and its wall and CPU time to results/sweep_decks.csv. A deck with short points is written only when its retry has finished, so a short result is never kept. A deck with a point that has no key is not written at all, because the deck or its retry failed without a cache entry (an input changed while it waited or ran, or it killed its Dask workers), so the next sweep runs it again. A resumed sweep reads the partial rows like the committed ones and runs only the missing decks. When the candidate finishes, its rows are written to the frequency table and then removed from the partial table. A candidate that already has rows in the frequency table gets no partial rows. A sweep stopped between the two writes leaves partial rows of a finished candidate, and the next sweep drops them, printing one line per candidate, provided that the frequency table holds all 163 grid points of that candidate. Otherwise the sweep fails and leaves both tables as they are. ``figures`` still refuses such rows. It also refuses a partial table whose header is not its own columns, a row of the wrong length, an unknown candidate or grid, a number it cannot read, a duplicate point, a key that is not a SHA-256, and a row without exactly one of a positive period or a reason. The unit suite rebuilds the key of every committed partial row from its sweep deck, or from that deck's retry, and fails on a stale row or a deck with rows at only some of its points. The study and the resimulation never read the partial table, so a partly swept candidate stays out of the study. ``figures`` reads it only to name such a candidate with the decks, points and run time of its finished decks, and leaves them out of the sweep totals.

A qualification can be resumed in the same way. As soon as the estimate, settled, pair or tight deck has finished or has been taken from the records, and its retry with twice the window where one ran, the rows of every deck so far are written to results/qualification.csv with an empty qualified step. When the qualification ends, the rows are written once more with the qualified step, which stays empty when no step qualified. A resumed sweep reuses the rows of the finished decks by key and runs only the later decks. A candidate whose rows already carry a qualified step keeps them until its new qualification ends, because its sweep rows and partial rows were made at that step. Rows with an empty qualified step of a candidate that the frequency table does not hold are therefore those of a qualification in progress. The resimulation and ``compare-pools`` refuse a candidate without a single qualified step. They read the qualification of a candidate as a resumed sweep does, with every deck taken from the rows by its key and the step qualified again from them, and they refuse it unless its rows are exactly those that the sweep writes from these decks. A point listed twice, a period or settling choice that the decks do not give, and a stale key are therefore refused. The study never reads the qualification table, and ``figures`` names such a candidate as a qualification in progress and counts it nowhere else. ``figures`` fails when a swept candidate has no single qualified step. The unit suite replays the qualification of every committed candidate from its rows alone and fails unless the rows are rebuilt exactly. Only a candidate without a qualified step may stop at a deck that has no rows, and only once every one of its rows has been reused.

Before anything runs or is written, the sweep reads the five tables it uses: the frequency table, qualification.csv, sweep_partial.csv, sweep_decks.csv and sweep_runs.csv. A missing table is created when it is first written. A garbled table stops the command with exit status 2 and a message naming the file and line, and every table is left as it was. Each table is read again in the same way before it is rewritten or appended to, so a table garbled while the sweep runs is not written over either. A table is garbled when its header is not exactly its own columns in their order (an empty file has no header), when a row has more or fewer fields than the header, or when a row breaks a rule of its table:

.. list-table:: Rows refused by the sweep
   :header-rows: 1

   * - Table
     - A row is refused when
   * - frequency table and sweep_partial.csv
     - the candidate is not named as the sweep names it (nand2_1_n11_f1), the grid is neither fit nor heldout, a temperature or supply is not a finite number, the step is neither empty nor positive, a row with a period has no step, a point appears twice, or the row does not hold exactly one of a positive period with its frequency and a reason. In sweep_partial.csv the key must also be a SHA-256 in hex.
   * - qualification.csv
     - the candidate is not named as the sweep names it, the run is not estimate, settled, pair or tight, the step or reltol is not positive, a temperature or supply is not a finite number, a run of the candidate appears twice at one step and point, a settled run lacks its levels or another run has levels, a level is not NET=VALUE once per net, the row does not hold exactly one of a positive period (or the levels of a settled run) and a reason, a period, run period or first period is not positive, d is not finite, the settling choice is neither 0 nor 1, or a qualified step comes without its settling choice or the other way round
   * - sweep_decks.csv
     - the candidate is not named as the sweep names it, the key is not a SHA-256 in hex or appears twice, the date is not YYYY-MM-DD, the points are not a positive whole number, the run time is not positive, or the CPU time is neither empty nor positive
   * - sweep_runs.csv
     - the date is not YYYY-MM-DD, a candidate is not named as the sweep names it, a count is not a whole number, the workers or cores are fewer than 1, the wall time is negative, oversubscribe is not empty, 0 or 1, or it is 0 while the workers are more than the cores

The sweep does not check that a candidate of the frequency table is on the menu, that its points lie on their grids or that it has every grid point, all of which the study refuses. A candidate named twice on the command line, also in two spellings of one name (nand2_1_n11_f1 and nand2_1_n011_f1), stops the command with exit status 2 before anything is read or run.

On an interrupt the candidates finished so far keep their new rows, the interrupted candidate keeps its earlier rows in the frequency table and its finished decks in the partial table, and the command exits with status 130. SIGTERM and SIGHUP stop a sweep in the same way, and the message names the signal. A deck cut from outside stops the sweep in the same way once the pool has returned, after the decks that finished beside it have been written to the partial table. The cut decks are printed with their reason, the candidate gets no frequency rows, and the next sweep runs the cut decks again, together with every deck that failed or waited for a retry. The message counts only the finished decks kept in the partial table or in qualification.csv, and leaves out a deck that failed without a key. Other commands count a cut deck as a failed one.

.. list-table:: Exit status of the sweep command
   :header-rows: 1

   * - Status
     - Meaning
   * - 0
     - every point measured
   * - 1
     - a point failed or a candidate's step did not qualify
   * - 2
     - unusable input, such as a garbled or stale table or a candidate named twice
   * - 3
     - a deck was cut from outside
   * - 129
     - SIGHUP
   * - 130
     - interrupt
   * - 143
     - SIGTERM

Re-simulation of committed rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make test`` runs ``python3 -m crossring_tvfit resimulate``, which simulates every row of tests/cases/resimulation_sample.csv (candidate, temperature, supply) again with the cache and the committed records bypassed and nothing stored. Each row runs as a one-point deck with the step, the transient window and the options of the sweep deck whose key the committed row carries, rebuilt from the candidate's qualification, which is read from results/qualification.csv as a resumed sweep reads it. Each row runs as a one-point pair deck with the steps, the settled start, the discarded periods and the window of its deck. A row whose key matches neither that deck nor its retry with twice the window or at half the steps fails, as do a candidate whose qualification rows are not those that the sweep writes, a frequency more than 1e-6 relative from the committed one, a row that is not in the records or has no frequency there, a failed simulation, and a missing, empty or garbled sample. The frequency table and qualification.csv are read with the readers of the sweep, so the command stops with exit status 2 before any deck runs when either is missing or holds a table or row that the sweep refuses, and ``compare-pools`` reads qualification.csv in the same way. The sample must also hold a row of every ring cell with measured rows, including that cell's slowest candidate at 120 C and 1.65 V, so the rows of a newly swept cell need one more line in the sample. Because every point of a sweep deck starts from ``reset`` and the same ``.ic``, the one-point deck repeats the sweep deck exactly. With the first sweep's decks, its crossing times were bit-identical to those of the full sweep deck for nand2_1_n11_f1 at 60 C 1.80 V and 55 C 1.775 V and for nand2_1_n21_f1 at 0 C 1.95 V and 5 C 1.925 V, and eight re-simulated points of the two candidates, 120 C 1.65 V among them, matched the committed frequencies within 1e-11, the rounding of the records. In ``python3 -m crossring_tvfit --jobs 2 resimulate`` of those decks on an 8-core machine shared with sweep commands, a row took about 18 s for nand2_1_n11_f1 and 36 s to 42 s for nand2_1_n21_f1, of which 16 s to 18 s is spent outside the transient analysis, mostly loading the models. A whole sweep deck of either candidate took 344 s to 386 s in the same runs.

Ring candidates
---------------

A candidate CELL_nN_fF has N stages. The first is the enable gate with the loop net on A and EN on B. It is a nand2_1, except in nand2_4 rings, which get a nand2_4 enable so that the enable loads the loop net and drives the first stage as every other stage does. The other N - 1 are the candidate cell, wired as inverters through their switching pin with the side inputs below. With fan-out F, every net of the ring also drives F - 1 dummy copies of the cell it feeds, whose outputs are open. The loop net drives a buf_1 tap whose output carries 5 fF. Initial conditions alternate along the ring, so one edge travels from the start.

.. list-table::
   :header-rows: 1

   * - cell
     - switching pin
     - side inputs
   * - nand2_1, nand2_4
     - A
     - B = 1
   * - nor3_1
     - A
     - B = 0, C = 0
   * - o21ai_2
     - A1
     - A2 = 0, B1 = 1
   * - a21oi_1
     - A1
     - A2 = 1, B1 = 0
   * - mux2i_1
     - A0
     - A1 = 0, S = 0

The fit grid runs from 0 to 120 C in 10 C steps and from 1.65 to 1.95 V in 0.05 V steps (91 points). The held-out grid runs from 5 to 115 C and from 1.675 to 1.925 V with the same steps (72 points). No point is in both.

Linearity scores and selection
------------------------------

``python3 -m crossring_tvfit report`` scores every candidate, selects RO1, RO2 and RO3 as in section III.D of "Temperature and Voltage Measurement for Field Test Using an Aging-Tolerant Monitor", and fits and ranks every triple of the menu. It also fits the temperature and voltage methods and the physics baseline. It reads results/frequencies.csv only (``--records`` names another table), and its one simulation is the DC deck of the physics baseline, which the job pool takes from its cache when the deck and models are unchanged. The code is in crossring_tvfit/study/.

Frequency table
~~~~~~~~~~~~~~~

Each row gives a candidate, a grid (``fit`` or ``heldout``), a point and either a frequency or the reason of a failed point. Every candidate in the table must have exactly one row for each of the 91 fit-grid and 72 held-out points. A temperature or supply is matched to its grid point within 1e-6. The command fails, and names the file, the line, the candidate and the point, when any of the following holds:

* the table is missing or holds no candidate
* a column among candidate, grid, temp_c, vdd_v, frequency_hz and reason is missing, or a row has the wrong number of fields
* a candidate is not on the menu, or a grid is neither fit nor heldout
* a number cannot be read or is not finite, or a frequency is not positive
* a point is not on its grid, appears twice, or is missing for a candidate
* a row has both a frequency and a reason, or neither

A candidate with any failed point, on either grid, is left out of the scores, the selection and the search, and is listed in left_out.txt with each failed point and its reason. The held-out points count as well, because every triple is compared on the same 72 points. What is left of the menu is scored and searched. Every left-out candidate must also stand on signoff/pending under the key ``study:candidate:CANDIDATE`` (for example ``study:candidate:a21oi_1_n11_f4``) with its reason. The key must name the candidate exactly, so a row with a * or a commented-out row does not count. A menu candidate that is not in the records at all must stand under its own key or under ``study:candidates``. The report also fails on a stale row, that is a candidate row whose candidate has every point measured, a candidate row that names no menu candidate, or ``study:candidates`` once every menu candidate is in the records. ``--pending`` names another list.

Linearity scores
~~~~~~~~~~~~~~~~

The scores follow equations (2)' and (3)' of the paper. Each line is a least-squares fit with an intercept, and its mean-square error is the sum of squared residuals divided by the number of points (5 or 9), not by the degrees of freedom.

.. list-table::
   :header-rows: 1

   * - score
     - line
     - points of each line
     - lines summed
     - unit
   * - voltage
     - V as a line in F
     - 1.70 to 1.90 V, step 0.05 V
     - 30, 60 and 90 C
     - V²
   * - temperature
     - T as a line in F
     - 20 to 100 C, step 10 C
     - 1.70, 1.80 and 1.90 V
     - C²

A lower score means a more linear ring. Both scores are unchanged when F is scaled or offset, so the stage count and the absolute frequency do not bias them.

Selection
~~~~~~~~~

The gate type of a candidate is the logic function of its cell, so nand2_1 and nand2_4 rings are of one type.

.. list-table::
   :header-rows: 1

   * - pick
     - lowest
     - among
     - tie broken by
   * - RO1
     - voltage score
     - every available candidate
     - temperature score, then name
   * - RO2
     - temperature score
     - candidates of another gate type than RO1
     - voltage score, then name
   * - RO3
     - voltage score over its largest value in the menu plus temperature score over its largest value
     - candidates of a gate type other than those of RO1 and RO2
     - voltage score, then name

A value within 1e-9 relative of the lowest ties with it, and the tied candidates go to the next measure in the table. A tie left after the last measure goes to the candidate whose name comes first in alphabetical order. The exhaustive search settles its ties by the same rule, comparing the three names of each triple, sorted alphabetically, as a tuple. A score that is zero for every candidate adds nothing to the RO3 sum. Each pick is reported with its score, the eligible candidates that it beat with their scores, the candidates skipped for gate type, and any tie it settled. When no candidate of a new gate type is left, that pick and the ones after it are not made, and the report says why.

Exhaustive search
~~~~~~~~~~~~~~~~~

For every triple of the available menu (4,060 for 30 candidates), T and V are fitted as linear functions of F1, F2 and F3 with an intercept, as in equations (7) and (8) of the paper, on the 91 fit-grid points. Each frequency is centred on its fit-grid mean and divided by its fit-grid standard deviation before the fit, because raw frequencies beside a column of ones give a badly conditioned design. All triples are solved together by SVD, and singular values below 91 eps of the largest are dropped, as ``numpy.linalg.lstsq`` does by default.

The fitted equations are applied to the 72 held-out points, and the error is the estimate minus the true value. Three figures are given for each triple: the mean error, the standard deviation of the errors about that mean (divided by 72, as in the paper's table III), and the RMS error. Because the deviation is taken about the mean, a bias of the estimate shows in the mean and the RMS and not in the deviation. The RMS squared is the mean squared plus the deviation squared. A triple's rank in temperature or voltage is one plus the number of triples whose standard deviation is lower by more than 1e-9 relative, so tied triples share a rank. The rank 1 triple of each target is the lowest, with ties settled by the rule of the selection and the other target as the next measure. The mean and RMS of the rank 1 triple are given beside its deviation. The menu mean of each figure is its mean over every triple.

The search time is printed as CPU time, summed over every thread of the process, and as wall time. On a synthetic table of the 30 candidates it is about 0.25 s.

Temperature and voltage methods
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Three methods turn the frequencies F1, F2 and F3 of a triple into T and V. Each is run for the selected triple (RO1, RO2 and RO3 in that order) and for the best triple of the search, the one with the lowest sum of its temperature and voltage deviations each divided by its largest value over the triples, with ties settled by the temperature deviation and then by names. Every fit is the least-squares fit of the search, with centred and scaled frequencies.

.. list-table::
   :header-rows: 1

   * - method
     - equations
     - fitted on
   * - full range
     - T and V linear in F1, F2 and F3 (paper (7) and (8))
     - the 91 fit-grid points
   * - differential
     - T − T0 and V − V0 linear in Fi − Fi0 (paper (9) and (10)), with T0 = 60 C, V0 = 1.80 V and Fi0 the tt frequency of ring i at that point in the records
     - the 91 fit-grid points
   * - hierarchical
     - the full-range V picks a supply sub-range, that sub-range's T equation picks a temperature sub-range, and that cell's own equations give T and V (paper section II.E)
     - the fit-grid points of each widened sub-range

The nominal sub-ranges are 0 to 40, 40 to 80 and 80 to 120 C by 1.65 to 1.75, 1.75 to 1.85 and 1.85 to 1.95 V. A value on a boundary belongs to the lower sub-range, as in the paper's algorithm, and a value outside the study range takes the nearest end sub-range. E_T and E_V are the largest absolute errors of the full-range equations on the fit grid. Each of the three supply equations is fitted on the fit-grid points between its supply bounds widened by E_V, at every temperature, and each of the nine cell equations on the points inside its bounds widened by E_T and E_V. A part with fewer than 5 points fails the report. The paper's algorithm picks the temperature sub-range of the lowest supply band with the full-range T, and of the other bands with the band's own T. Here every band uses its own T equation.

On tt rows the differential form is an affine change of variables of the full range and gives the same estimates within rounding. Its use is calibration, where each chip's own F0 takes the place of the tt one. A one-point calibration corrects the offset of each ring but not its slope, so on mismatch samples and at the skewed process corners its errors are far larger than the tt figures of the study.

For every method and both triples the report gives the mean error, the population standard deviation about that mean, the RMS error and the largest absolute error of T and of V on the 72 held-out points, with the point of the largest, and a text histogram of each in ten equal bins over plus and minus the largest error. The hierarchical errors are also grouped by the nominal sub-range of each held-out point's true T and V (8 points each), with the same three figures for each sub-range, and set beside the deviations of table IV of the paper, whose 180 nm figures are for comparison only and gate nothing. The report counts the held-out points for which the method picks another sub-range than the true point's own, and the fit-grid points on a nominal boundary that it picks into a neighbouring sub-range. The second count is expected to be high, because an estimate of a point on a boundary lands on either side of it, and the widened sub-ranges are there to hold such points.

Coefficients and estimates
~~~~~~~~~~~~~~~~~~~~~~~~~~

The report writes the equations of every method and both triples to coefficients.csv in its output folder, and ``--coefficients FILE`` writes the same file there as well. FILE is written only when both triples are fitted. Otherwise it is left as it was, with a note naming the triple that was not fitted, and the report exits with 1, so that the committed rows of that triple are never dropped. The committed results/coefficients.csv is written by ``python3 -m crossring_tvfit report --doc doc/study.rst --coefficients results/coefficients.csv``, and the unit suite fails when it differs from what the committed records give. Its first line names the command that wrote it. Each row holds one equation in the paper's form, a·F1 + b·F2 + c·F3 + d, with the slopes per hertz and every number written to full double precision. The unit suite compares every text field exactly and every number to 1e-9 relative, because the last digits follow the BLAS kernels that numpy's OpenBLAS picks for the processor. The SkylakeX kernels picked on an AVX-512 machine and the Haswell kernels that wrote the committed file differ by up to 2.1e-12 relative in it.

.. list-table::
   :header-rows: 1

   * - column
     - contents
   * - method
     - full, differential or hierarchical
   * - triple
     - selected or best
   * - ring1 to ring3
     - the rings whose frequencies are F1 to F3
   * - part
     - full, supply (a supply band over the whole temperature range) or subrange (one of the nine cells)
   * - temp_low_c to vdd_high_v
     - the nominal bounds of the part
   * - target
     - T (C) or V (V)
   * - a_per_hz, b_per_hz, c_per_hz, d
     - the equation
   * - reference1_hz to reference3_hz, reference_value
     - for the differential form, F10 to F30 and T0 or V0, so that T = T0 + a·(F1 − F10) + b·(F2 − F20) + c·(F3 − F30) + d
   * - margin
     - the fit-grid error part of the widening of the study range for the method's estimates of the target (C or V), equal on every row of a method, triple and target
   * - allowance
     - the reading allowance, added to the margin in the widening (C or V), equal on every row of a method, triple and target

The margin of the hierarchical rows is E_T or E_V. The margin of the full-range and differential rows is the largest absolute error of the method's own equation on the 91 fit-grid points, computed from the written numbers in the estimator's own arithmetic. The allowance is the largest change of the estimate that a reading error of 1e-5 of every ring's frequency at once gives, over the 91 fit-grid points and the equations that give the final value: the full-range equation of the full-range and differential methods, and the nine sub-range equations of the hierarchical method. It is 1e-5 times the largest value of \|a\|·F1 + \|b\|·F2 + \|c\|·F3. 1e-5 is the agreement within which a qualified sweep step holds the recorded frequencies. The worst fit-grid point of each method therefore lies at least its allowance inside the widened limit, and a reading there that departs from the records by 1e-5 in any ring, or in all three at once, is answered.

``python3 -m crossring_tvfit estimate [--method M] [--triple selected|best] F1 F2 F3`` prints T and V for three measured frequencies in hertz, and for the hierarchical method (the default) the sub-range it used. The estimate must lie within 0 to 120 C and 1.65 to 1.95 V widened on each side by the method's margin and allowance. In the report run at commit 0baa732 on the committed records, the selected triple's widened range is −9.11 to 129.11 C and 1.6275 to 1.9725 V with the full-range and differential methods, and −9.22 to 129.22 C and 1.6273 to 1.9727 V with the hierarchical method. The section "Estimator limits" of the study page, written by the report from the committed records, gives the margins, allowances and widened ranges of both triples. An estimate on a limit is answered. One outside them is refused with a message that gives the widened range and asks whether the frequencies are in the ring order of the coefficient file, because frequencies given in another order give estimates far outside (346546245.07 171148219.76 212454881.41, the reference frequencies of the selected triple with F1 and F2 swapped, give 6263.9 C and −5.13 V). An estimate inside the widened range but outside 0 to 120 C or 1.65 to 1.95 V is printed with a note.

The whole file is read for any method and triple, and the command exits with 2 and a message when any of the following holds:

* the file is missing, its header is not the columns above in their order, or a row is garbled or has another number of fields
* a method, triple, part or target is not known, or a full-range or differential row has a part other than full
* the bounds of a part are not the study range (full), one of the three supply bands over 0 to 120 C (supply) or one of the nine sub-ranges (subrange)
* a triple lacks one of the three methods, a hierarchical triple lacks one of its 13 parts, or a part lacks its T or V equation or holds one twice
* the ring names of one triple differ between any two rows
* a row that is not differential carries a reference, the rows of one differential triple differ in their reference frequencies, or a reference frequency is not positive
* a margin or an allowance is not a positive number, or differs between the rows of one method, triple and target
* the method or triple has no rows
* fewer or more than three frequencies are given (the message names the ring without one), or a frequency is not a positive number
* the estimate lies outside the widened range

A negative frequency must follow ``--`` so that it is not read as an option.

Physics baseline
~~~~~~~~~~~~~~~~

The baseline fits the stage delay of every candidate to equation 1 of "Detecting Delay Flaws by Very-Low-Voltage Testing" (section 3),

.. code-block:: text

   Td = K Vdd / (Vdd - Vt)^2

with Td = 1 / (2 N F) for a ring of N stages at frequency F, the enable NAND counted among the N stages. The fit uses the 91 fit-grid points. A candidate with a failed or non-positive frequency on the fit grid is refused. The code is in crossring_tvfit/study/baseline.py.

Vt is taken from one DC deck (threshold.sp.j2) of the kit's sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt in the tt section. Each device stands alone with its bulk tied to its source. Its threshold is the gate-source voltage magnitude at which the drain current magnitude reaches the target current of the table below.

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - target current
     - 100 nA x W/L (433.333 nA for the nfet, 666.667 nA for the pfet)
   * - drain
     - \|Vds\| = 1.80 V, Vbs = 0
   * - sweep
     - \|Vgs\| from 0 to 1.80 V in 1 mV steps
   * - crossing
     - log\|Id\| interpolated linearly between the two samples either side of the target
   * - sizes
     - W = 0.65 um, L = 0.15 um (nfet_01v8) and W = 1 um, L = 0.15 um (pfet_01v8_hvt)
   * - temperatures
     - 0 to 120 C in 10 C steps, each set with ``option temp`` after its ``reset``

The sizes are read from the extracted netlist of every ring cell of the menu. A cell with two sizes of either model, with none of one, or with another device model stops the run, and so do ring cells that differ in size. For each sweep ngspice writes the two samples either side of the target, the number of times the current passes it, and the saved temperature and drain voltage. The run fails, naming the device and the temperature, when a result is missing, when the readback differs from the request by more than the tolerances of the ring sweep, when the current passes the target other than exactly once, or when the two samples are not adjacent or do not bracket the target. A sample exactly at the target counts as the one above it. The deck goes through the job pool, so a second report reads it from the cache. tests/test_study_baseline.py runs an operating point of the nfet at 120 C and of the pfet at 0 C at the extracted Vgs, and requires the drain current within 1% of the target.

Two fits are made for every candidate. Both minimise the sum of squared relative residuals r = K Vdd / ((Vdd - Vt)^2 Td) - 1, so r is the model over the simulated delay, less one.

.. list-table::
   :header-rows: 1

   * - fit
     - unknowns
     - Vt at temperature T
   * - dc
     - K
     - the smaller of Vtn(T) and \|Vtp(T)\|, as section 1 of "Detecting Delay Flaws by Very-Low-Voltage Testing" prescribes
   * - free
     - K and one Vt for each of the 13 fit-grid temperatures
     - fitted, between 0 and 1.6 V

The dc fit has the closed form K = sum(u) / sum(u^2) with u = Vdd / ((Vdd - Vt)^2 Td). The free fit uses ``scipy.optimize.least_squares`` with an analytic Jacobian and starts from the dc fit. K is solved there as a multiple of the dc K, so that every unknown is of order one. The upper bound keeps Vdd - Vt positive at 1.65 V. A free fit that ends without meeting its tolerances of 1e-12 within 2,000 evaluations is an error. K holds the mobility, which falls as temperature rises, and one K serves every temperature. A free Vt absorbs such departures from the model, so it is not a device threshold.

For every candidate the report gives K of both fits in ps V and, for each, the residual of largest magnitude with its point. A tie goes to the earlier point of the fit grid, in which temperature varies fastest. For the rings that the report names, it gives Vtn, \|Vtp\|, the smaller of the two and the free Vt at every fit-grid temperature.

Report files
~~~~~~~~~~~~

The report is written to build/report/ (``--output`` names another folder). Files of an earlier report are removed first.

.. list-table::
   :header-rows: 1

   * - file
     - contents
   * - summary.txt
     - the table's path and SHA-256, the menu count, RO1 to RO3, the mean, deviation and RMS of the search in the layout of the paper's table III, the rank 1 triples, the search time and the held-out figures of every method for both triples
   * - scores.txt
     - gate type, voltage score, temperature score and normalised sum of every available candidate
   * - selection.txt
     - each pick with its reason, and any pick that could not be made
   * - ranking.csv
     - every triple with its rank, standard deviation, mean error and RMS error in temperature (C) and voltage (mV)
   * - left_out.txt
     - candidates left out with their failed points, and menu candidates absent from the table
   * - voltage_score.png, temperature_score.png, normalised_sum.png
     - bar chart of each score, with RO1 to RO3 in orange
   * - methods.txt
     - for both triples, the held-out figures of every method, the estimator limits (margin, allowance and widened range of T and V for each method), the sub-range table (nominal and widened bounds, fit points), the mean, deviation and RMS of the hierarchical errors by sub-range beside the paper's table IV, and the text histograms
   * - coefficients.csv
     - the equations of every method and both triples, as described in "Coefficients and estimates"
   * - baseline.txt
     - K and the worst residual with its point of both baseline fits for every scored candidate, and the thresholds of the DC deck beside the free Vt of RO1 to RO3
   * - histogram_TRIPLE_METHOD.png
     - histograms of the temperature and voltage errors on the held-out points, one file per triple (selected, best) and method (full, differential, hierarchical)

The whole report of the 30 candidates, with the DC deck run afresh, took 8.2 s of wall time and 7.9 s of CPU time on one core at commit 919dab3 (``taskset -c 7 python3 -m crossring_tvfit --jobs 1 --no-cache report --output /tmp/onecore``, timed with ``/usr/bin/time``), with no other ngspice run on the machine. The DC deck took 1.6 s of it, as the pool printed. At commit d15546a, when the DC deck loaded the models with ``.lib`` on the combined file, the same command took 13.4 s, about 6 s of it the DC deck.

The command exits with 0 when RO1 to RO3 are selected, the search has ranked their triple, every method is fitted for both triples and every scored candidate has its baseline fits, even when some menu candidates are absent or left out, as summary.txt states. It exits with 1 when the table reads but the menu does not hold three gate types or three candidates, after writing what it can. A table holding only nand2_1_n11_f1 and nand2_1_n21_f1 gives RO1 alone and no triple, so it exits with 1. Exit status 2, with no report and no study page, is given by a table that fails to read, a pending list that is missing, is not text or has a key without a reason, and a left-out candidate without its row on the pending list. The last case prints one line for each such candidate with its failed point count and first failed point. The pending list is read on every run, so it must exist even when no candidate is left out.

Study page
~~~~~~~~~~

``python3 -m crossring_tvfit report --doc doc/study.rst --coefficients results/coefficients.csv`` also writes doc/study.rst, the committed page of the study. Its first line is a comment that gives the command which wrote it. The page holds RO1 to RO3 with their gate type, scores and normalised sum, the selected triple against the search in the layout of table III of the paper, the held-out figures of every method for both triples, the estimator limits of both triples, the sub-range tables, the hierarchical figures by sub-range beside table IV of the paper, the physics baseline, the menu candidates that are absent from the records or left out (with their pending keys), and the command, the records file, the last commit that changed it, its SHA-256 and its row count. Uncommitted changes to the records are noted beside the commit, and records outside a git checkout are stated as such. Every sky130 deviation on the page has the mean error and the RMS error beside it, as in the report. The 180 nm row of the paper's table III is set beside the project's rows for comparison only and gates nothing. The unit suite regenerates the page from results/frequencies.csv and fails when the committed page differs, so the page must be written again whenever the records change. The records are committed first, because the page names their commit.

Characterisation
----------------

Stimulus and measurement
~~~~~~~~~~~~~~~~~~~~~~~~

Units, thresholds and the slew derate are read from the header of the kit's tt_025C_1v80 Liberty with liberty-parser. Nothing else is read from any shipped Liberty; areas come from the kit's LEF. The input is a straight ramp whose time between the slew thresholds of its own edge is the index slew times the derate. The rising and the falling ramp are each sized by their own thresholds. In one transient the input rises, the output settles, and the input falls. Delays are taken between the 50% crossings, and a transition is the time between the 20% and 80% crossings of its edge divided by the derate. With a derate of 0.5 and 20% to 80% thresholds, an index slew of 0.6 ns is a ramp that takes 0.3 ns between 20% and 80%, and a measured 25 ps is written as 50 ps. Each window must hold exactly one crossing of each level in the expected direction and none in the other.

Every input pin gets one arc for each side state under which the output follows it, with that state as its ``when`` and ``sdf_cond``. Pin capacitance is the input charge of each edge over the supply, at the fourth slew and the first load. Leakage is the supply power at every input state, from an operating point at gmin 1e-21 S. The default of 1e-12 S puts about 1.85 pA through every reverse-biased junction at 1.8 V, about 190 times what nand2_1 draws with both inputs low at 25 C. Below 1e-21 S the nand2_1 figures at 25 C and 120 C moved by less than 0.04% in an operating-point sweep of gmin from 1e-12 to 1e-27 S over all four input states, made with a copy of the leakage deck when the value was chosen (that sweep is not committed). A state whose supply power is less than 100 times what gmin alone could carry (every drain and source junction with the full supply across it) fails the cell.

Index grids
~~~~~~~~~~~

Each cell has its own grid: eight slews from 5 ps to 1.5 ns and eight loads from 0.5 fF to the load at which the output transition reaches 1.5 ns, both spaced geometrically. That load is found at tt_120C_1v65, the slowest corner, with a 1.5 ns input, by a secant search over at most three rounds that stops within 2% of 1.5 ns. It is written as the output pin's ``max_capacitance``.

Unseen-point gate
~~~~~~~~~~~~~~~~~

Every delay and transition table is compared with direct ngspice runs at the centre of every index cell, the arithmetic midpoints of each slew interval and each load interval including the last ones (49 points on an 8 x 8 grid). The table value there is found by bilinear interpolation, as OpenSTA does. The bound is 5% of the simulated value or 2 ps, whichever is larger. Where a centre misses, the midpoints of its slew and load intervals are added to the grid and every corner is characterised again, for at most two rounds. A table that still misses is left out of the written library together with its partner table of the same edge, and listed by name with its measured error. The stimuli of the unseen points (slew and load in seconds and farads) and their simulated values are kept in build/lib/report.json for every cell, corner, arc and table.

``python3 -m crossring_tvfit check-unseen`` reads every table back from each written Liberty file, in the time and capacitance units of that file's own header. It interpolates the table at the stored stimuli and compares the result with the stored values against the same bound, so a table whose axes differ from the characterised grid is still compared. The pass or fail recorded during characterisation is not used. The gate prints the worst point of every table and the worst table of each corner, and it fails when any of the following holds:

* a written table misses the bound at any stored point
* a written table has no stored values, more than one set, values of the wrong count or values that are not finite numbers
* the stored points are not the centres of every index cell of the cell's characterised grid
* a Liberty file or the report is missing or cannot be read
* a Liberty file holds a cell or arc that the report does not
* a part left out is not on signoff/pending

Liberty
~~~~~~~

One file is written for each corner at build/lib/CORNER/tvfit_CORNER.lib. A corner name gives its process, temperature and supply (tt_120C_1v65 is tt at 120 C and 1.65 V).

Sign-off
--------

``signoff run signoff/tvfit.toml`` reads the Liberty of both CI corners, simulates its arcs again, compares them with the kit's tables and plants the project's faults. Only a last line of SIGNOFF PASS is signed off. signoff/pending lists every cell, corner, study part and fault not built yet, and ``python3 -m crossring_tvfit pending`` prints it and fails when an accuracy gate stands on it.

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - caught by
   * - half_period
     - tests/faults/half_period.patch makes the reader take every crossing, rising or falling, as the start of a period
     - tests/test_period.py: the period of a waveform of exactly 50% duty and known period, and the ngspice ``.meas`` period of nand2_1_n11_f1 at 60 C and 1.80 V run without the cache
   * - ss_reference
     - tests/faults/ss_reference.patch makes the differential form take F0 of each ring from a simulation of the ss section at 60 C and 1.80 V instead of the tt records
     - tests/test_study_reference.py: F0 of the selected triple against a second tt simulation of each ring at 60 C and 1.80 V, run without the cache at the committed step, within 1e-4
   * - subrange_shift
     - tests/faults/subrange_shift.patch moves the first temperature boundary of the sub-ranges from 40 C to 50 C, one fit-grid step
     - tests/test_study_subranges.py: the sub-range of values on and 1e-9 beside every boundary, the nine sub-ranges and their widened bounds and points for the selected triple, and the sub-range picked at fit-grid points beside every boundary

Measured figures
----------------

``python3 -m crossring_tvfit figures --output doc/figures.rst`` writes the figures of the ring sweeps from the committed records, and those of characterisation, leakage and sign-off from the build folder. With ``--ci-log FILE``, the saved output of one run of .ci/run, it adds the time of ``make test``, the resimulation sample and the pool comparison of that run. A comment under the title gives the command, and the Run section at the end repeats the command with the record files and the last commit that changed any of them. Uncommitted changes to the records are noted beside the commit, and records outside a git checkout are stated as such.

The Ring sweeps part describes the sweep with pair decks, each candidate beside the first sweep of the menu, whose records are read with ``git show`` at commit 15bb209:

.. list-table::
   :header-rows: 1

   * - table
     - holds, per swept candidate
     - read from
   * - Qualification and points
     - qualified step, periods discarded, points measured and failed, points run again at half the steps and those failed after it
     - frequencies.csv, qualification.csv
   * - Run time
     - sweep decks, model load and its share of each deck, time per point, core time of the sweep decks and of the qualification decks, and how many of the decks are timed by CPU time
     - sweep_decks.csv, the cache entries of the qualification keys, a load-only run of the candidate's deck
   * - Against the first sweep
     - run time per point and core time, model load included, in both sweeps
     - sweep_decks.csv, and at 15bb209 sweep_decks.csv or sweep_decks_carried.csv
   * - Period differences
     - largest and median of (new − first) / first over the points measured in both, and the count of each sign
     - frequencies.csv, and frequencies.csv at 15bb209
   * - Menu
     - swept candidates, core-hours against the 16 core-hour target and the part of them that rests on wall times, and every sweep command with its wall time and whether it was oversubscribed
     - all of the above, sweep_runs.csv
   * - Pilot projection
     - the menu's core-hours from the new core time of each cell's N = 11, F = 1 candidate, every candidate scaled by its first-sweep core time over that of its cell's N = 11, F = 1 candidate
     - Run time, and the first sweep

The core time of a deck is its CPU time, from the cpu_s column of sweep_decks.csv or the ``cpu_seconds`` of a qualification deck's cache entry. A deck recorded before the CPU time was kept counts with its wall time, and the Menu section gives the core-hours that rest on such wall times, which are an upper bound where the deck waited for a core. The first sweep's times are all wall times. The model load is the median CPU time of three load-only runs, measured when the file is generated, with the generated section file that the sweep decks include. The Characterisation section gives the wall time of each corner beside the CPU time of the decks that the build ran for it, from build/lib/report.json. A qualification core time is given only when build/cache holds the entry of every deck that the candidate's qualification rows name, and the projection waits until all six N = 11, F = 1 candidates have both times.

The record tables are read with the readers of the sweep, so ``figures`` fails on every table or row that the sweep refuses. It also fails when the frequency table, qualification.csv, sweep_decks.csv or sweep_runs.csv is missing, because the figures describe committed records. It fails too when the first sweep's tables cannot be read at their commit (outside a git checkout, for example) or are garbled, when a carried-over row's time per point and model load do not give its printed core time within their rounding, when a row of sweep_runs.csv repeats a command of the first sweep, and when the cache entry of a qualification deck is garbled or holds a CPU time that is not a positive number.

The first line that .ci/run prints is ``ci: commit`` and the 40-digit hash of the commit under test, and every section taken from the log names that commit. The command fails, naming the log, when the log holds no such line, more than one, or one whose hash is not 40 lower-case hex digits.

Command line
------------

The commands run as ``python3 -m crossring_tvfit`` in a checkout, or as ``tvfit`` after ``pip install .``. Every relative path that a command reads or writes (results/, signoff/, build/ and the samples in tests/cases/) is taken below the project folder. That folder is the one named by ``--root DIR``, else by the ``TVFIT_ROOT`` environment variable, else the current folder, and it is never taken from where the package is installed. ``--root`` is passed on in ``TVFIT_ROOT`` to the processes that the command starts. A ``--root`` or ``TVFIT_ROOT`` that is not a folder fails the command with exit status 2. The deck templates are package data and are read from the package. A Dask worker replaces the project token of a deck by its own project folder, so it must be started in that folder or with ``TVFIT_ROOT`` set. The loopback cluster starts its workers and its command in its own project folder, with ``TVFIT_ROOT`` set to it and the folder that holds its own crossring_tvfit package on ``PYTHONPATH``.

Continuous integration
----------------------

``.ci/run`` installs make and patch and the Python packages of requirements.txt, checks that python3, ngspice, ``signoff`` and ``$PDK_ROOT`` are present, and runs ``make test``. Its time on two cores must stay within 45 minutes. On 20 December it took 637 s in all (``make test`` 631 s) for a clean clone of commit 9f71df4 with an empty HOME, restricted with ``taskset -c 0,1`` to two cores of the 8-core machine while sweep ngspice runs used the other six. The figure counts the resimulation sample of that commit (10 rows) and the Dask comparison.

``make installed``, the last step of ``make test``, installs the package with pip into a fresh virtual environment in build/venv. The environment takes numpy and the other dependencies from the machine's Python (``--system-site-packages``), while pip fetches setuptools for its isolated build. The package is built from a copy in build/package, because setuptools writes build/lib in the folder it builds from, and build/lib of the checkout holds the Liberty. The environment's ``tvfit report`` is then run on copies of results/, signoff/pending and build/extracted in a fresh temporary folder (the physics baseline reads the device sizes from the extracted netlists), once from that folder and once from its parent with ``--root``. The check fails unless both runs end with status 0, every report file is written to the folder's build/report, and no build/ folder appears in the environment's site-packages. It is the ``installed`` test of tests/test_root.py, which the plain unit run leaves out.

Unit suite
~~~~~~~~~~

``make unit`` runs the pytest suite in two passes. The first runs every test not marked ``alone`` with pytest-xdist on one worker for each core that the process may use (``-n auto --dist worksteal``), and the second runs the ``alone`` tests in one process. For ``-n auto``, pytest-xdist would count every core of the machine, because psutil is installed with distributed, so tests/conftest.py gives it the size of the process's affinity mask instead. ``taskset -c 0,1`` therefore gives two workers, and the whole 8-core machine gives eight. ``PYTEST_XDIST_AUTO_NUM_WORKERS`` still sets the count when it is given. A plain ``python3 -m pytest -q`` runs the whole suite in one process, the ``alone`` tests included.

Every test runs with ``TVFIT_ROOT`` set to a project folder of its own below pytest's temporary folder, which holds a copy of build/extracted, and the module fixtures of each worker share one more such folder. No test writes into the checkout's build/ or results/, so the workers share no cache, run folder or generated file, and a sweep may run in the checkout at the same time. Tests read the committed records through their paths in the checkout. The tests of the records' commits, the study page and the coefficients take the ``checkout`` fixture instead, a clone of the checkout at its commit that holds the files of its working tree and borrows the checkout's git objects. A test that points ``TVFIT_ROOT`` at the checkout fails, and the suite still fails when a generated model file or merged netlist that the checkout's build/ held at its start has changed.

Each test runs at most one ngspice at a time, so the worker count bounds the ngspice runs. ``test_differential_reference_repeats_a_tt_simulation`` runs the three rings of the selected triple one after another and takes about two minutes. It is marked ``long``, and long tests are placed first, so that the parallel pass does not wait for one that started late. The interrupt tests of tests/test_pool.py and tests/test_pool_dask.py signal running decks at set times and check which decks had finished, so a loaded machine could fail them. They are marked ``alone`` by a list in tests/conftest.py, and a run that collects their file stops when a listed test is missing from it.

On 21 December, restricted with ``taskset -c 2-7`` to six cores of the 8-core machine while other runs shared it, the whole suite took 867 s in one process at commit d679e35 and 560 s at commit 7d3575d. At 7d3575d the two passes of ``make unit``, run with ``-n 2`` in place of ``-n auto``, took 268 s and 48 s. In the CI runs of commit bfcca1c on a clean clone with an empty HOME, the parallel pass took 172 s and the pass of the interrupt tests 46 s on 8 cores, and 418 s and 50 s on 2 cores (``taskset -c 0,1``).

The tests below simulate the smallest ring that makes their point, N = 3, which holds the same cells as the rings of the menu. Both N = 3 rings that the suite qualifies do so at 4 ps, as every candidate of the menu did, although nand2_1_n3_f1 discards one period where nand2_1_n11_f1 discards none.

.. list-table::
   :header-rows: 1

   * - test
     - ring before
     - ring now
     - what it proves
   * - tests/test_fingers.py ``test_merged_ring_period_matches_the_extracted_ring``
     - N = 11, F = 1 of every ring cell, one module fixture
     - N = 3, F = 1 of every ring cell, one test for each
     - merged and extracted periods agree within 1e-6
   * - tests/test_sweep.py ``test_a21oi_ring_discards_its_first_period``
     - a21oi_1_n11_f1
     - a21oi_1_n3_f1
     - the qualification discards one period when the first one is off by more than 1e-6
   * - tests/test_sweep.py ``test_pair_period_against_a_fine_reference``
     - nand2_1_n11_f1
     - nand2_1_n3_f1
     - the pair period lies within 2e-5 of a 0.25 ps run at reltol 1e-6, and the 4 ps run alone more than 1e-4 from it
   * - tests/test_models.py ``test_ring_point_is_bit_identical_through_lib_and_generated_file``
     - nand2_1_n11_f1
     - nand2_1_n3_f1
     - ``.lib`` and the generated section file give bit-identical crossing times
