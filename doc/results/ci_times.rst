CI and run times
================

These are the stage times that ``.ci/run`` printed on a fresh clone of commit e4e277e4d9, run as ``HOME=EMPTY_FOLDER taskset -c 0,1 env CI=true bash .ci/run`` on this 8-core machine, so on two cores, with an empty HOME.
Runs of the main job held the other six cores for most of the time, and the page cache was not dropped first.
The Debian packages were already installed, so ``scripts/setup.sh`` ran no apt-get.
The whole run took 1631 s of wall time against the 60 minutes that CI may take.

.. list-table::
   :header-rows: 1

   * - Stage
     - Ends at
     - Takes
   * - Set-up, build and the 371 tests of ctest
     - 324 s
     - 324 s
   * - ``signoff run signoff/sky130.toml``, spec (the threshold bench and the card bench at tt, ff and ss)
     -
     - 488 s
   * - ``signoff run signoff/sky130.toml``, faults (four planted faults and the clean copy, each building golden_devices)
     -
     - 362 s
   * - Whole sky130 signoff run, ending in SIGNOFF PASS
     - 1176 s
     - 852 s
   * - ``signoff run signoff/ihp-sg13g2.toml``, spec (the threshold bench and the card bench at tt, ff and ss)
     -
     - 454 s
   * - Whole ihp-sg13g2 signoff run, ending in SIGNOFF PASS
     - 1631 s
     - 455 s

The card bench prints its progress to its command log in ``build/signoff/KIT/spec/card/CORNER/``.
Its card stage runs from the rows written to the cards written, one thread each.
It holds the card output sweeps of the kit circuit, the class cards of the cells' classes and the cell cards, two on sky130 and four on ihp-sg13g2.

.. list-table:: Card stage of the card bench in the CI run
   :header-rows: 1

   * - Kit and corner
     - Rows written at
     - Fits from
     - Cards written at
     - Card stage in all
   * - sky130 tt
     - 19.2 s
     - 44.3 s
     - 150.5 s
     - 131.3 s
   * - sky130 ff
     - 49.4 s
     - 96.8 s
     - 191.7 s
     - 142.3 s
   * - sky130 ss
     - 47.0 s
     - 108.3 s
     - 195.2 s
     - 148.2 s
   * - ihp-sg13g2 tt
     - 11.9 s
     - 15.7 s
     - 77.4 s
     - 65.5 s
   * - ihp-sg13g2 ff
     - 25.2 s
     - 39.2 s
     - 301.8 s
     - 276.6 s
   * - ihp-sg13g2 ss
     - 26.2 s
     - 40.8 s
     - 367.0 s
     - 340.8 s

At ff and ss the ihp-sg13g2 Liberty supply, 1.32 V or 1.08 V, lies off the 50 mV grid of the card drain voltages, so the card circuit sweeps the drain in 10 mV steps and each evaluation of a card takes about five times as long as at tt.

The main job's named runs, each started on a fresh clone with the command in the table and on six cores unless the table says otherwise, took these times.
A worker holds every device of its kit and corner, 188 instances on sky130 and 58 on ihp-sg13g2, and fits the class cards of every class of its kit and the cell cards.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Cache
     - Wall time
     - User time
   * - sky130-all-0ecd1f63eb-001
     - ``build/uvt-kitcheck run --kit sky130``
     - empty
     - 11 min 43 s
     - 1602 s
   * - sky130-all-e4e277e4d9-001
     - ``build/uvt-kitcheck run --kit sky130 --cache CACHE``
     - the cache of run sky130-all-0ecd1f63eb-001
     - 3 min 56 s
     - 517 s
   * - ihp-sg13g2-all-ea3a107c9b-001
     - ``build/uvt-kitcheck run --kit ihp-sg13g2``
     - empty
     - 11 min 54 s
     - 1316 s
   * - ihp-sg13g2-all-e4e277e4d9-001
     - ``build/uvt-kitcheck run --kit ihp-sg13g2 --cache CACHE``
     - the cache of run ihp-sg13g2-all-ea3a107c9b-001
     - 11 min 0 s
     - 1184 s
   * - all-all-357678f5b1-001
     - ``build/uvt-kitcheck run --kit all --cache CACHE``, with the default ``--jobs`` of 8
     - empty
     - 15 min 13 s
     - 3438 s
   * - sky130-all-357678f5b1-001
     - ``build/uvt-kitcheck run --kit sky130 --jobs 3 --cache CACHE``
     - the cache of run all-all-357678f5b1-001
     - 4 min 19 s
     - not measured
   * - ihp-sg13g2-all-357678f5b1-001
     - ``build/uvt-kitcheck run --kit ihp-sg13g2 --jobs 3 --cache CACHE``
     - the cache of run all-all-357678f5b1-001
     - 12 min 27 s
     - not measured
   * - all-all-837330b208-001
     - ``build/uvt-kitcheck run --kit all --cache CACHE``, with the default ``--jobs`` of 8
     - a copy of the cache of run all-all-a088f19f5b-001
     - 12 min 44 s
     - 1775 s
   * - sky130-all-661ca7edd9-001
     - ``build/uvt-kitcheck run --kit sky130 --cache CACHE``
     - the cache of run all-all-837330b208-001
     - not measured
     - not measured

A warm run loads no models, and its time is nearly all card fits.
The ihp-sg13g2 extraction of a cold run ends within 40 s at every corner, and its cards take the rest, where the hv class cards at ff and ss on the 10 mV drain grid take the longest.
The sky130 run sky130-all-e4e277e4d9-001 shared the cores with the ihp-sg13g2 run of the same commit.
The runs of commit 357678f5b1 came from one fresh clone. The two warm runs of that commit ran at once on six cores, with ``taskset -c 2-7``, while a CI run held the other two, and their times were taken from the first and last progress lines.
Run all-all-357678f5b1-001 wrote results, trends, findings, ladder, cards and card_checks files equal byte for byte to those of the same command at commit 8651d7c134.
A sweep of the output template on the sky130 kit circuit takes 2 to 5 s however few its points, because every analysis first sends the bias state of all 188 instances.
The per-deck batch that extracts the same devices with one ``ngspice -b`` for each device and deck is timed in sky130_per_deck_batch.rst.

The two runs of commits 837330b208 and 661ca7edd9 ran at the same time on the eight cores, so their wall times are longer than alone.

``uvt-kitcheck extract`` runs every stage up to the findings without fitting a card.
These are its wall times on the built program of commit 837330b208, one kit after the other, each first with an empty cache folder and then again with the cache that the first run wrote.
The runs on two cores were started under ``taskset -c 4,5`` with ``--jobs 2``, and those on eight under ``taskset -c 0-7`` with ``--jobs 8``, which starts all three workers of a kit at once.
The runs on eight cores had the machine to themselves, and those on two cores shared it with the last worker of run all-all-837330b208-001, whose process was not tied to any core.
The results, trends, findings and ladder files of the sky130 runs are equal byte for byte to those of run sky130-all-661ca7edd9-001.

.. list-table:: Wall times of extract
   :header-rows: 1

   * - Kit
     - Cores
     - Empty cache
     - Warm cache
   * - sky130
     - 8
     - 200 s
     - 1.0 s
   * - sky130
     - 2
     - 238 s
     - 1.8 s
   * - ihp-sg13g2
     - 8
     - 32 s
     - 0.4 s
   * - ihp-sg13g2
     - 2
     - 52 s
     - 0.6 s

A warm extract loads no models, so its time is the reading of the cache entries and the writing of the results files.

