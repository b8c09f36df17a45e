CI and run times
================

These are the stage times that ``.ci/run`` printed on a fresh clone of commit 6f7cec6, run as ``taskset -c 0,1 env HOME= CI=true bash .ci/run`` on this 8-core machine, so on two cores, with an empty HOME and the page cache dropped first. The Debian packages were already installed, so ``scripts/setup.sh`` ran no apt-get. The whole run took 175 s of wall time against the 60 minutes that CI may take.

.. list-table::
   :header-rows: 1

   * - Stage
     - Ends at
     - Takes
   * - Set-up, build and the 73 tests of ctest
     - 44 s
     - 44 s
   * - ``signoff run signoff/sky130.toml``, spec (the threshold bench at tt, ff and ss)
     -
     - 2 s
   * - ``signoff run signoff/sky130.toml``, faults (three planted faults and the clean copy, each building golden_devices)
     -
     - 128 s
   * - Whole signoff run, ending in SIGNOFF PASS
     - 176 s
     - 132 s

The main job was timed with GNU time at commit 2bec239 after the page cache was dropped. It made the run sky130-all-2bec239516-001.

.. list-table::
   :header-rows: 1

   * - Command
     - Cores
     - Wall time
     - CPU time
   * - ``build/uvt-kitcheck run --kit sky130``
     - 8 (three workers)
     - 8.2 s
     - 21.0 s
   * - ``taskset -c 0,1 build/uvt-kitcheck run --kit sky130 --jobs 2``
     - 2
     - 12.9 s
     - 19.8 s
