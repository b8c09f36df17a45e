CI and run times
================

These are the stage times that ``.ci/run`` printed on a fresh clone of commit a94659cef3, run as ``HOME=EMPTY_FOLDER taskset -c 0,1 env CI=true bash .ci/run`` on this 8-core machine, so on two cores, with an empty HOME.
The page cache was not dropped first.
The Debian packages were already installed, so ``scripts/setup.sh`` ran no apt-get.
The whole run took 1127 s of wall time against the 60 minutes that CI may take.

.. list-table::
   :header-rows: 1

   * - Stage
     - Ends at
     - Takes
   * - Set-up, build and the 350 tests of ctest
     - 285 s
     - 285 s
   * - ``signoff run signoff/sky130.toml``, spec (the threshold bench and the card bench at tt, ff and ss)
     -
     - 424 s
   * - ``signoff run signoff/sky130.toml``, faults (four planted faults and the clean copy, each building golden_devices)
     -
     - 417 s
   * - Whole signoff run, ending in SIGNOFF PASS
     - 1127 s
     - 842 s

The card bench prints its progress to its command log in ``build/signoff/sky130/spec/card/CORNER/``.
Its card stage runs from the rows written to the cards written, one thread each, and takes the times below.
It holds the card output sweeps of the kit circuit, the two class cards of the cells' classes and the two cell cards.

.. list-table:: Card stage of the card bench in the CI run
   :header-rows: 1

   * - Corner
     - Extraction without the ladder
     - Card output sweeps
     - Fits
     - Card stage in all
   * - tt
     - 16.9 s
     - 21.9 s
     - 97.6 s
     - 119.5 s
   * - ff
     - 41.5 s
     - 46.4 s
     - 87.5 s
     - 133.9 s
   * - ss
     - 37.8 s
     - 59.4 s
     - 84.8 s
     - 144.2 s

The card stage of the three corners took 397.6 s in all, on the two cores that it shares with the threshold bench.

The main job of the named run sky130-all-0ecd1f63eb-001 (``build/uvt-kitcheck run --kit sky130`` on a fresh clone of commit 0ecd1f63eb with an empty cache, on six cores while a CI run held the other two) took 11 min 43 s of wall time and 1602 s of user time.
Each worker holds 188 instances, 48 of the kit file's geometries and 140 bin-edge probes, and fits the class cards of all three classes and the two cell cards.

.. list-table::
   :header-rows: 1

   * - Worker
     - Temperatures
     - Rows written at
     - Cards written at
   * - sky130/tt
     - 25 C
     - 46.5 s
     - 333.5 s
   * - sky130/ff
     - -40 C and 25 C
     - 225.5 s
     - 589.2 s
   * - sky130/ss
     - 100 C and 25 C
     - 240.9 s
     - 679.3 s

The named run sky130-all-a94659cef3-001 of the next commit, served from that run's cache, loaded no models and took 3 min 22 s of wall time and 440 s of user time, nearly all of it in the card fits.
Its results.csv, findings.csv, trends.csv and ladder.csv equal those of run sky130-all-0ecd1f63eb-001 byte for byte.
A sweep of the output template on the kit circuit takes 2 to 5 s however few its points, because every analysis first sends the bias state of all 188 instances.
The per-deck batch that extracts the same devices with one ``ngspice -b`` for each device and deck is timed in sky130_per_deck_batch.rst.
