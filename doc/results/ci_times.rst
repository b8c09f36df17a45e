CI and run times
================

These are the stage times that ``.ci/run`` printed on a fresh clone of commit 1d688ac, run as ``taskset -c 0,1 env HOME=EMPTY_FOLDER CI=true bash .ci/run`` on this 8-core machine, so on two cores, with an empty HOME and the page cache dropped first.
The Debian packages were already installed, so ``scripts/setup.sh`` ran no apt-get.
The whole run took 243 s of wall time against the 60 minutes that CI may take.

.. list-table::
   :header-rows: 1

   * - Stage
     - Ends at
     - Takes
   * - Set-up, build and the 147 tests of ctest
     - 74 s
     - 74 s
   * - ``signoff run signoff/sky130.toml``, spec (the threshold bench at tt, ff and ss, three methods)
     -
     - 2 s
   * - ``signoff run signoff/sky130.toml``, faults (four planted faults and the clean copy, each building golden_devices)
     -
     - 165 s
   * - Whole signoff run, ending in SIGNOFF PASS
     - 243 s
     - 169 s

The main job was timed with GNU time on a fresh clone of commit 1d688ac, with the page cache dropped before each cold run.
A cold run starts with an empty result cache and a warm run repeats it with the cache that the cold run filled.
All four runs gave the same results.csv byte for byte.

.. list-table::
   :header-rows: 1

   * - Command
     - Cores
     - Cache
     - Wall time
     - CPU time
   * - ``build/uvt-kitcheck run --kit sky130``
     - 8 (three workers)
     - cold
     - 8.4 s
     - 23.0 s
   * - ``build/uvt-kitcheck run --kit sky130``
     - 8 (three workers)
     - warm
     - 0.35 s
     - 0.85 s
   * - ``taskset -c 0,1 build/uvt-kitcheck run --kit sky130 --jobs 2``
     - 2
     - cold
     - 13.3 s
     - 21.2 s
   * - ``taskset -c 0,1 build/uvt-kitcheck run --kit sky130 --jobs 2``
     - 2
     - warm
     - 0.60 s
     - 0.85 s

A warm run loads no models, because every analysis comes from the cache, and spends its time hashing the model folders and reading the entries.
The per-deck batch that extracts the same devices with one ``ngspice -b`` for each device and deck is timed in sky130_per_deck_batch.rst.
