CI and run times
================

These are the stage times that ``.ci/run`` printed on a fresh clone of commit b8a6e91a6e, run as ``HOME=EMPTY_FOLDER taskset -c 0,1 env CI=true bash .ci/run`` on this 8-core machine, so on two cores, with an empty HOME.
The page cache was not dropped first, and a main-job run on the other six cores ran at the same time.
The Debian packages were already installed, so ``scripts/setup.sh`` ran no apt-get.
The whole run took 448 s of wall time against the 60 minutes that CI may take.

.. list-table::
   :header-rows: 1

   * - Stage
     - Ends at
     - Takes
   * - Set-up, build and the 254 tests of ctest
     - 96 s
     - 96 s
   * - ``signoff run signoff/sky130.toml``, spec (the threshold bench at tt, ff and ss, with the trends, probes and V_ex2 ladder of every device)
     -
     - 122 s
   * - ``signoff run signoff/sky130.toml``, faults (four planted faults and the clean copy, each building golden_devices)
     -
     - 229 s
   * - Whole signoff run, ending in SIGNOFF PASS
     - 448 s
     - 352 s

The main job of the named run sky130-all-8f64fadf8e-001 (``build/uvt-kitcheck run --kit sky130`` on a fresh clone of commit 8f64fadf8e with an empty cache, six cores) printed the time of each worker's last stage below.
Each worker holds 188 instances, 48 of the kit file's geometries and 140 bin-edge probes, and runs the extraction, the trend sweeps and the V_ex2 ladder at each of its temperatures.

.. list-table::
   :header-rows: 1

   * - Worker
     - Temperatures
     - Rows written at
   * - sky130/tt
     - 25 C
     - 39.9 s
   * - sky130/ss
     - 100 C and 25 C
     - 155.8 s
   * - sky130/ff
     - -40 C and 25 C
     - 187.9 s

The tt worker runs one temperature, so it takes about a quarter of the others, whose operating points of the ladder took up to 5 s each with the CI run on the other cores.
A warm run loads no models, because every analysis comes from the cache.
The cold and warm times of commit 1d688ac, before the trends and the probes, no longer apply.
The per-deck batch that extracts the same devices with one ``ngspice -b`` for each device and deck is timed in sky130_per_deck_batch.rst.
