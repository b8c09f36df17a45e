CI and run times
================

These are the stage times that ``.ci/run`` printed on a fresh clone of commit 6a727fe, run as ``HOME=EMPTY_FOLDER taskset -c 6,7 env CI=true bash .ci/run`` on this 8-core machine, so on two cores, with an empty HOME.
Nothing else ran on the machine after the first minute, in which a stopped CI run of commit 7a3a387 was still ending.
The Debian packages were already installed, so ``scripts/setup.sh`` ran no apt-get.
The whole run took 3092 s of wall time against the 60 minutes that CI may take.

.. list-table::
   :header-rows: 1

   * - Stage
     - Ends at
     - Takes
   * - Set-up, build and the 630 tests of ctest
     - 1290 s
     - 1290 s, of which ctest 885 s
   * - ``signoff run signoff/sky130.toml``, spec (the threshold bench and the card bench at tt, ff and ss)
     -
     - 797 s
   * - ``signoff run signoff/sky130.toml``, faults (four planted faults and the clean copy, each building golden_devices at -O0)
     -
     - 351 s
   * - Whole sky130 signoff run, ending in SIGNOFF PASS
     - 2439 s
     - 1149 s
   * - ``signoff run signoff/ihp-sg13g2.toml``, spec (the threshold bench and the card bench at tt, ff and ss)
     -
     - 652 s
   * - Whole ihp-sg13g2 signoff run, ending in SIGNOFF PASS
     - 3092 s
     - 653 s

The longest test is Command.JobListEqualsRun_sky130_inverter, 765 s, which fits the class, cell and floor cards of its kit at three corners.
Its ctest cost starts it first, and the other tests run beside it on the second core.

The same command on a fresh clone of commit 7a3a387, whose session kept every plot of the kit circuit, took 1523 s to the end of ctest and 2084 s for the sky130 spec stage, and it was stopped there.
Builds and extract runs held four other cores for part of that run.

The card bench prints its progress to its command log in ``build/signoff/KIT/spec/card/CORNER/``.
The table gives its card stage from the oxide thickness line to the last card, one thread each, in the CI runs of three commits.
At commit 30046f4671 the span holds the capacitance template on the kit circuit, then the class and cell cards from their starts.
At commit 6a727fe the template runs on a circuit of the card devices alone and takes under 1 s a corner, so the span is the cards.

.. list-table:: Card stage of the card bench
   :header-rows: 1

   * - Kit and corner
     - Commit e55dafa
     - Commit 30046f4671
     - Its capacitance template
     - Commit 6a727fe
   * - sky130 tt
     - 127 s
     - 332 s
     - 127 s
     - 352 s
   * - sky130 ff
     - 103 s
     - 415 s
     - 142 s
     - 379 s
   * - sky130 ss
     - 86 s
     - 457 s
     - 195 s
     - 344 s
   * - ihp-sg13g2 tt
     - 62 s
     - 183 s
     - 6 s
     - 275 s
   * - ihp-sg13g2 ff
     - 219 s
     - 182 s
     - 9 s
     - 275 s
   * - ihp-sg13g2 ss
     - 305 s
     - 251 s
     - 17 s
     - 297 s
   * - All six
     - 902 s
     - 1820 s
     - 496 s
     - 1922 s

The six card stages of commit 6a727fe took 2.1 times those of commit e55dafa, above the 1.5 times that the several starts may take, and the row uvt-kitcheck:budget:card_stage of signoff/pending says so.
A class card of commit 6a727fe runs 2000 to 2600 evaluations from its seven starts, against 790 to 1680 from one start before, and a sky130 class card evaluation costs about four times a cell card's.
On ihp-sg13g2 at ff and ss the card circuit steps the drain through the card's own values, where it swept 10 mV steps at commit e55dafa.
The ihp-sg13g2 card stages of commit 6a727fe are longer than those of commit 30046f4671, and the run does not show why.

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
   * - sky130-all-30046f4671-001
     - ``build/uvt-kitcheck run --kit sky130 --cache CACHE``
     - sweeps of earlier commits, no card fit
     - 8 min 2 s
     - not measured
   * - ihp-sg13g2-all-30046f4671-001
     - ``build/uvt-kitcheck run --kit ihp-sg13g2 --cache CACHE``
     - empty
     - 12 min 31 s
     - not measured
   * - ihp-sg13g2-all-30046f4671-002
     - ``build/uvt-kitcheck run --kit ihp-sg13g2 --cache CACHE``
     - the cache of run ihp-sg13g2-all-30046f4671-001
     - 6.1 s
     - not measured

A warm run loads no models, and before the fit cache its time was nearly all card fits.
Since the fit cache a warm run fits no card, and run ihp-sg13g2-all-30046f4671-002 wrote cards.csv, card_checks.csv and card files equal byte for byte to those of run ihp-sg13g2-all-30046f4671-001.
The runs of commit 30046f4671 came from one fresh clone under ``taskset -c 0-5``, the sky130 run and the cold ihp-sg13g2 run at the same time and a CI run on the other two cores.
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

