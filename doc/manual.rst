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

Job pool and cache
~~~~~~~~~~~~~~~~~~

A job is one deck. The pool runs jobs in a local process pool, each in its own folder under build/runs/ with one ngspice thread. Work is bounded by counts of points, periods and retries, never by time. Each worker leads its own process group, so a Ctrl-C at the terminal reaches only the parent. On an interrupt, whether from the terminal or sent to the parent alone, the pool drops the queued decks, kills the process group of every worker together with its ngspice run, stores the decks that had already finished and raises the interrupt at once.

A result is cached under build/cache/ by the SHA-256 of the deck text, the extraction request, the contents of every file the deck reads (followed through ``.lib`` sections and ``.include``), the output of ``ngspice -v`` and the crossing extraction's version (``frequency.CROSSING_VERSION``). Each file is labelled by its absolute path as written, with symbolic links kept. Paths below the project and ``$PDK_ROOT`` are replaced by tokens before hashing, so a clone elsewhere or a kit reached through a link gets the same keys. An entry holds only what the run produced: threshold crossing times, the readback range of temperature and supply, integrals of the input current, the exit status and ngspice's own error lines. Periods, delays and acceptance are computed from the entry on every read.

The key is computed when a deck is queued, but ngspice reads the files when the deck starts. The parent therefore computes the key again when the deck has finished, and a deck whose key changed in between fails and is not cached. File digests are kept in memory while the inode, size, mtime and ctime of the file stay the same. A file changed in the last 2 s is hashed again on every use, because an edit within the timestamp resolution of the file system keeps all four.

Only a run that ngspice ended by itself is cached. A run ended by a signal or an interrupt, a missing input file, an input changed after queueing, an unusable raw file or a failed cache write is reported as failed and runs again next time. A failed point never gets a value. ``--no-cache`` reads neither the cache nor the committed records. The library build then writes no cache entry either, while a sweep stores its fresh entries and writes its records as usual.

Frequency measurement
~~~~~~~~~~~~~~~~~~~~~

The ring node is read from the binary raw file and its rising crossings of VDD/2 are found by linear interpolation. The transient of a deck covers five periods of its slowest point, each estimated at 1.25 times the expected period. Everything up to the first rising crossing after one estimated period is discarded, and at least three full periods must follow. A point with fewer is run once more with twice the window, and fails if it still has fewer. The period is the mean of the full periods, and the point is accepted when they agree within 5e-5 relative.

Before its sweep each candidate's maximum time step is qualified at 60 C and 1.80 V, 120 C and 1.65 V, and 0 C and 1.95 V. Steps of 4, 2, 1, 0.5, 0.25 and 0.125 ps are run in turn, and the qualified step is the largest whose halving changes the period by less than 1e-4 at all three points. The expected period of every sweep point comes from the model log P = a + b T + c log V through the three qualification periods at the qualified step.

Ring decks set ``.option reltol=1e-4``. With the default of 1e-3 the period is limited by the local error control rather than by the step bound: in the first qualification of nand2_1_n21_f1, run with the default, the period at 60 C and 1.80 V moved by 3.4e-4 between the 0.5 ps and 0.25 ps steps, so no step could meet the halving rule.

Sweep decks are sized by count, so that the model load stays a small share of each deck. A deck may hold at most 16,000 / (N² (F + 1) / step) points, with the step in ps, and the points, slowest first, are split into the fewest decks of near-equal size that respect that limit.

Sweep records
~~~~~~~~~~~~~

The sweep command writes results/frequencies.csv and results/qualification.csv after each candidate, and every row of that candidate written before is replaced. A row is reused instead of a run when its key, candidate, point and acceptance rule match the deck that would be run. A candidate whose step does not qualify gets one row per study-grid point with no period and no key, and the reason (``no qualified step: ...``). A row without a key is never reused. When every candidate is done, one line is added to results/sweep_runs.csv. On an interrupt the candidates finished so far keep their new rows, the interrupted candidate keeps its earlier rows, and the command exits with status 130.

Re-simulation of committed rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make test`` runs ``python3 -m crossring_tvfit resimulate``, which simulates every row of tests/cases/resimulation_sample.csv (candidate, temperature, supply) again with the cache and the committed records bypassed and nothing stored. Each row runs as a one-point deck with the step, the transient window and the options of the sweep deck whose key the committed row carries, rebuilt from results/qualification.csv. A row whose key matches neither that deck nor its retry with twice the window fails, as do a frequency more than 1e-6 relative from the committed one, a row that is not in the records or has no frequency there, a failed simulation, and a missing, empty or garbled sample. The sample must also hold a row of every ring cell with measured rows, including that cell's slowest candidate at 120 C and 1.65 V, so the rows of a newly swept cell need one more line in the sample. Because every point of a sweep deck starts from ``reset`` and the same ``.ic``, the one-point deck repeats the sweep deck exactly. Its crossing times were bit-identical to those of the full sweep deck for nand2_1_n11_f1 at 60 C 1.80 V and 55 C 1.775 V and for nand2_1_n21_f1 at 0 C 1.95 V and 5 C 1.925 V, and eight re-simulated points of the two candidates, 120 C 1.65 V among them, matched the committed frequencies within 1e-11, the rounding of the records. A row takes about 18 s for nand2_1_n11_f1 and 36 s to 42 s for nand2_1_n21_f1 on a loaded 8-core machine, of which 16 s to 18 s is spent outside the transient analysis, mostly loading the models. A whole sweep deck of either candidate took 344 s to 386 s.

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

Characterisation
----------------

Stimulus and measurement
~~~~~~~~~~~~~~~~~~~~~~~~

Units, thresholds and the slew derate are read from the header of the kit's tt_025C_1v80 Liberty with liberty-parser. Nothing else is read from any shipped Liberty; areas come from the kit's LEF. The input is a straight ramp whose time between the slew thresholds of its own edge is the index slew times the derate. The rising and the falling ramp are each sized by their own thresholds. In one transient the input rises, the output settles, and the input falls. Delays are taken between the 50% crossings, and a transition is the time between the 20% and 80% crossings of its edge divided by the derate. With a derate of 0.5 and 20% to 80% thresholds, an index slew of 0.6 ns is a ramp that takes 0.3 ns between 20% and 80%, and a measured 25 ps is written as 50 ps. Each window must hold exactly one crossing of each level in the expected direction and none in the other.

Every input pin gets one arc for each side state under which the output follows it, with that state as its ``when`` and ``sdf_cond``. Pin capacitance is the input charge of each edge over the supply, at the fourth slew and the first load. Leakage is the supply power at every input state, from an operating point at gmin 1e-21 S. The default of 1e-12 S puts about 1.85 pA through every reverse-biased junction at 1.8 V, about 190 times what nand2_1 draws with both inputs low at 25 C. Below 1e-21 S the nand2_1 figures at 25 C and 120 C moved by less than 0.04%. A state whose supply power is less than 100 times what gmin alone could carry (every drain and source junction with the full supply across it) fails the cell.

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
