# uvt-kitcheck

uvt-kitcheck gives timing and device teams reference numbers for MOS threshold voltage on the open process kits of this machine, measured the same way on each kit, each with a stated error. It drives ngspice 45 through libngspice and extracts V_T of each device by three methods on the same instance: the two-current method and linear regression of *An Accurate and Matching-Free Threshold Voltage Extraction Scheme for MOS Transistors*, and the maximum-gm linear extrapolation of *The parameters mismatch model of threshold voltage for the narrow and short channel MOSFET*.
The error stated for each V_T is its difference from ngspice's own vth of the same instance at the same bias, which is a bias of the method and not an uncertainty of the value. From the same sweeps it measures the DIBL, width, roll-off and body trends of each class, probes every model-bin edge for a step in V_TH, and reports the device findings and the model-error term of the two-current method beside a reproduction of that document's claims over a ladder of V_ex2. It fits ngspice level-3 cards to the kit currents, a class card over every geometry of a class and a cell card on each geometry that the kit's cells use, and writes a cell card to the run's card library only when its worst check-set current error is below the card bound of [doc/bounds.rst](doc/bounds.rst). Each card is fitted from a fixed set of starts that share one evaluation count, carries capacitance terms fitted to a 1 MHz ac template of the kit device, and each cell card is reported with its model-form floor, a fit on every point that is never written. This release covers the three sky130 device classes nfet_01v8, nfet_01v8_lvt and pfet_01v8_hvt and the four ihp-sg13g2 device classes sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos and sg13_hv_pmos at the tt, ff and ss corners of each kit, each at its Liberty temperature and at 25 C. Every number comes from the project's own ngspice runs, and sweep results and card fits are cached so that a repeated run loads no models and fits no card.

The design is in [doc/uvt-kitcheck.rst](doc/uvt-kitcheck.rst), the review of its faults in [doc/design_review.rst](doc/design_review.rst), the bounds in [doc/bounds.rst](doc/bounds.rst) and the measured results in [doc/results/](doc/results/). What is not built yet stands in [signoff/pending](signoff/pending).

## Set-up and use

The kits are read where they are installed. `PDK_ROOT` must name the folder that holds them (`/opt/pdk` on this machine), and the kit files in `kits/` find every model, netlist and Liberty file under `$PDK_ROOT/sky130A` and `$PDK_ROOT/ihp-sg13g2`. A command that needs a kit stops with exit 2 and names the variable when `PDK_ROOT` is not set.

On a fresh machine of this kind, one command installs the Debian packages, builds and runs the main job (every kit at all corners):

    sh scripts/setup.sh && build/uvt-kitcheck run --kit all

and one command installs, builds and passes the tests:

    sh scripts/setup.sh && ctest --test-dir build --parallel "$(nproc)" --output-on-failure --no-tests=error

A first run of one kit at one corner shows the whole flow in a few minutes:

    build/uvt-kitcheck run --kit ihp-sg13g2 --corner tt

The main job, `build/uvt-kitcheck run --kit all` with an empty cache and the default `--jobs` of 8 on this 8-core machine, took 15 min 13 s of wall time and 3438 s of CPU time in run all-all-357678f5b1-001. It starts six workers, one for each kit and corner, and a CI run held two of the cores for its last five minutes. The ihp-sg13g2 tt worker of that run ended after 194 s.

The run writes `runs/all-all-COMMIT-NNN/results.csv`, `findings.csv`, `trends.csv`, `ladder.csv`, `cards.csv` and the card files in `cards/`, records the row count and SHA-256 of each results file in `checksums.csv`, and prints the worst error of each method per class and corner and the number of findings of each kind. The card library of each kit, `cards/KIT.lib.spice`, holds one `.lib` section for each corner, so that a deck loads it as it loads the kit's own model library. A file that no longer matches its record is refused by every command that reads it. The run folder is locked while the run lasts, and a second run into it is refused. Sweep results are kept in `build/cache` (`--cache DIR` moves it, `--no-cache` runs without it). `build/uvt-kitcheck kits` lists the kits, classes, corners and what each corner's Liberty header gives, `build/uvt-kitcheck report --run runs/RUN --report methods` writes the report of a run (or `--report two_current`, `--report findings` for the trends, findings and the V_ex2 ladder, or `--report cards` for the level-3 cards), and `build/uvt-kitcheck cache check` reads every cache entry, checks its hashes and lists every damaged entry and leftover temporary file, exiting 2 when it finds one. `build/uvt-kitcheck deck --kit KIT --corner C --class X --geometry W/L --analysis A` writes the worker's analysis of one device as a deck that `ngspice -b deck.sp` runs alone in its folder.

`build/uvt-kitcheck extract --kit KIT` runs every stage up to the findings without fitting a card, and `build/uvt-kitcheck fit --run runs/RUN` fits the cards of such a run folder. `build/uvt-kitcheck jobs --kit KIT` prints one command line for each kit, corner and stage, each with its run folder under `runs/KIT-jobs-COMMIT` unless `--out` names another, which GNU parallel or a batch array runs stage by stage against one cache folder, and `build/uvt-kitcheck report --merge FOLDER/* --run DIR` merges their run folders into one that holds the files of `run`. The manual's section Job lists gives the commands.

`bench/per_deck_batch` measures the run against one `ngspice -b` per device and deck, the way the extraction is done by hand. It is a benchmark and gates nothing. Its last figures are in [doc/results/sky130_per_deck_batch.rst](doc/results/sky130_per_deck_batch.rst).

## What the project needs on the machine

| Tool | Used for |
|---|---|
| ngspice 45 with libngspice and `ngspice/sharedspice.h` (in /usr/local) | every simulation; configuration stops when the ngspice found is not version 45 |
| the sky130A and ihp-sg13g2 kits in `$PDK_ROOT` | models, .spiceinit, OSDI files, cell netlists and Liberty files |
| `signoff` | the project's sign-off |
| Debian packages googletest, libeigen3-dev, libtomlplusplus-dev, nlohmann-json3-dev, libcli11-dev, libssl-dev, zlib1g-dev, python3-docutils, parallel | installed by `scripts/setup.sh`; docutils renders the generated reports in the tests, and GNU parallel runs the job list in its test |

ngspice 45 and `signoff` come with the machine image of this kind. ngspice 45 and libngspice are built from the ngspice sources into /usr/local, because Debian's libngspice0-dev is version 44 and is not used. `signoff` lies in /opt/signoff with its command in /usr/local/bin. `scripts/setup.sh` installs neither. It stops with exit 1 before the build and names the tool when `ngspice` or `signoff` is not on PATH, and the configuration stops when the ngspice found is not version 45. Every named Debian package is served, so none is replaced.

## Sign-off

`signoff` is a tool that the project needs. `signoff run signoff/sky130.toml` and `signoff run signoff/ihp-sg13g2.toml` run the threshold bench and the card bench at each corner of their kit, hold the figures of the three methods to the bounds of the configuration and the cards measured again from their files to the recorded error, and the sky130 configuration plants the faults of `tests/faults/`. The last line of each run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands in `signoff/pending`. CI (`.ci/run`) runs the test command above, then each signoff configuration whole, and prints `signoff/pending`.
