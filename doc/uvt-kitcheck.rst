uvt-kitcheck
============

uvt-kitcheck measures the threshold voltage of MOS devices on the open process kits through libngspice.
It measures every kit the same way and states the error of each value against the vth that ngspice reports for the same device.
This release builds the engine and the two-current method on the three sky130 device classes nfet_01v8, nfet_01v8_lvt and pfet_01v8_hvt at the corners tt, ff and ss.

Design
------

Workers
~~~~~~~

A run starts one worker process for each kit and corner.
Each worker owns one folder and the one libngspice instance of its process.
The worker copies the kit's spiceinit file into its folder as ``.spiceinit``, changes into the folder, sets HOME to the folder and sets the kit's environment variables.
Only then does it initialise libngspice, because libngspice reads ``.spiceinit`` only during initialisation, from the working folder or else from HOME.
This keeps the kit's settings in force and a developer's own ``.spiceinit`` out.
The worker requires ngspice 45, runs it with one thread and loads the kit models once.

Kit circuit
~~~~~~~~~~~

The worker writes one circuit, ``diode_circuit.sp``, that holds every device of the kit as its own instance, that is every geometry of every class.
One model load serves all devices, and each analysis drives all instances together.
Geometry is never changed with alter, because ngspice chooses the model bin when it creates an instance.

Each instance sits in the diode fixture of ``decks/diode_nmos.sp`` or ``decks/diode_pmos.sp``, with its gate tied to its drain through a sense source.
The drive resistor switches the fixture between a swept voltage drive and a current source.
The instances are numbered K from 1 in the order of the classes in the kit file and, within a class, in the order of the length set, the width set and the cell geometries.

.. list-table:: Elements of the kit circuit
   :header-rows: 1
   :widths: 18 34 48

   * - Element
     - Connection
     - Role
   * - Vforce
     - force to ground
     - The drive voltage, swept by the transfer sweep and 0 V otherwise.
   * - Vsupply
     - supply to ground
     - Source and bulk of the p-channel devices, at the highest sweep end of the kit's classes at the corner.
   * - Eforcep
     - forcep to ground
     - Supply voltage less force voltage, so that the source-gate voltage of a p-channel device equals the force voltage.
   * - RdriveK
     - force (n) or forcep (p) to gateK
     - The drive resistor, 1 mΩ for the voltage drive and 1 TΩ for the current source.
   * - VsenseK
     - between gateK and drainK, at 0 V
     - Its branch current is I_D, positive for both polarities.
   * - IbiasK
     - into gateK (n) or out of gateK (p)
     - The bias current of the operating points, 0 A during the transfer sweep.
   * - dutK
     - the class's instance line
     - Drain at drainK and gate at gateK, source and bulk at ground (n) or at supply (p).

The templates are plain ngspice text with placeholders in braces.
Every placeholder of a template must be given and every field given must be used, or the worker stops with an error that names the template.

.. list-table:: Deck templates
   :header-rows: 1
   :widths: 40 60

   * - Template
     - Placeholders
   * - ``decks/diode_circuit.sp``
     - ``{kit}``, ``{corner}``, ``{models}``, ``{supply}``, ``{instances}``, ``{saves}``
   * - ``decks/diode_nmos.sp``, ``decks/diode_pmos.sp``
     - ``{label}``, ``{index}``, ``{drive}``, ``{device}``

Analyses
~~~~~~~~

Each temperature of a corner runs three analyses on the kit circuit.

.. list-table:: Analyses at one temperature
   :header-rows: 1
   :widths: 20 16 16 48

   * - Analysis
     - Drive resistor
     - Bias current
     - Gives
   * - diode_transfer
     - 1 mΩ
     - 0
     - A dc sweep of Vforce from 0 V in 5 mV steps to the highest sweep end, with I_D, V_GS and vth of every instance at every point.
   * - op at I_D
     - 1 TΩ
     - I_D
     - V_GS1 and vth1 of every instance.
   * - op at n I_D
     - 1 TΩ
     - n I_D
     - V_GS2 and vth2 of every instance.

The sweep end of a class is the larger of the class's rated supply and the corner's Liberty supply (nom_voltage), so that the top of the corner's operating range is covered.
The sweep of the shared circuit runs to the highest sweep end of the kit's classes, and the curve of each device is cut at the sweep end of its own class.

Before each analysis the worker sends the whole bias state, so that nothing that an earlier analysis left on the shared circuit carries over.
The state is ``option temp=T``, ``alter vforce dc = 0``, ``alter vsupply dc = S`` and, for every instance, ``alter rdriveK resistance = R`` and ``alter ibiasK dc = I``.
A device that has already failed is sent a bias current of 0 A.

Two-current extraction
~~~~~~~~~~~~~~~~~~~~~~

The method is that of An Accurate and Matching-Free Threshold Voltage Extraction Scheme for MOS Transistors, Principle of the Matching-Free V_T Extractor.
A diode-connected device is fed I_D and then n I_D, and its gate-source voltages V_GS1 and V_GS2 give

    V_T = (sqrt(n) V_GS1 - V_GS2)/(sqrt(n) - 1)

where the ratio n is the one that ``--ratio`` gives.

The bias current is chosen from the diode_transfer curve of each device.
At every point of the curve the excess voltage V_ex = V_GS - vth is taken with the vth that ngspice reports at that point.
The V_ex2 target is 0.3 V.
In the first interval where V_ex rises through the V_ex2 target, the target V_GS2 is interpolated linearly in V_ex, and the current is interpolated at the same fraction in log I_D.
That current is n I_D, and I_D is that current divided by n.

The op at n I_D must land within 5 mV of the target V_GS2, the landing limit, or the device fails.
The reference V_THav is the mean of vth at the two operating points, as the reference document averages the SPICE threshold in Model Error Consideration.
The error of a device is V_T - V_THav.
The excess voltages V_ex1 = V_GS1 - vth1 and V_ex2 = V_GS2 - vth2 of the two operating points are recorded beside it.

The extraction works on magnitudes.
V_GS of a p-channel device is read as the supply voltage less the gate voltage.
vth is converted with the class's vth_sign and is negated for a p-channel device whose kit reports it signed.
A vth whose magnitude is not positive fails the device.
The sign of a p-channel value is applied once, when the results are written.

Temperatures
~~~~~~~~~~~~

Every corner is extracted at its Liberty temperature (nom_temperature) and again at 25 C, each with its own transfer sweep and its own choice of I_D.
The values at 25 C separate the process split from the temperature shift.
At a corner whose Liberty temperature is 25 C the extraction runs once, and its rows are written under both roles.

Normal operation
----------------

Commands
~~~~~~~~

.. list-table:: Commands
   :header-rows: 1
   :widths: 22 38 40

   * - Command
     - Options
     - Does
   * - ``uvt-kitcheck kits``
     -
     - Lists every kit in the kits folder with its classes (polarity, rated supply, number of geometries and model bins) and, for each corner, the Liberty file and what its header gives.
   * - ``uvt-kitcheck run``
     - ``--kit KIT``, required, a kit name, a kit file or ``all``.
       ``--corner C``, repeated for more corners, by default every corner of the kit.
       ``--jobs N``, the most workers at once, by default the number of cores.
       ``--out DIR``, the run folder, by default ``runs/KIT-CORNER-COMMIT-NNN``.
       ``--ratio N``, the current ratio n from 1.5 to 100, by default 4.
     - Extracts every device of the kit at the corners, one worker process per kit and corner, merges the results and prints the run folder's path on standard output. With ``--kit all`` it runs every kit of the kits folder.
   * - ``uvt-kitcheck report``
     - ``--run DIR``, required.
       ``--out FILE``, by default standard output.
     - Writes the reStructuredText report of a run, with the worst error of each class and corner and a table of every device.
   * - ``uvt-kitcheck bench threshold``
     - ``--kit KIT``, by default sky130.
       ``--ratio N``, as for run.
     - Extracts the devices of one corner as a signoff bench and prints its figures.
   * - ``uvt-kitcheck worker``
     - ``--kit``, ``--corner``, ``--folder``, ``--ratio``
     - Internal. Started by run for one corner, and not listed in the help.

A kit is named by the stem of its file in ``kits/`` of the source tree, or given as the path of a kit file ending in ``.toml``.

.. list-table:: Environment
   :header-rows: 1
   :widths: 20 80

   * - Variable
     - Use
   * - PDK_ROOT
     - The installed kits, as ``kits/sky130.toml`` refers to them.
   * - UVT_KITS
     - Replaces ``kits/`` of the source tree as the folder of kit files.
   * - UVT_DECKS
     - Replaces ``decks/`` of the source tree as the folder of deck templates.
   * - HOME
     - Set by each worker to its own folder.

Run folder
~~~~~~~~~~

Without ``--out`` a run is written to ``runs/KIT-CORNER-COMMIT-NNN`` under the current folder.
KIT is the kit's name, or ``all`` for ``--kit all``.
CORNER is the corner when exactly one ``--corner`` is given and ``all`` otherwise.
COMMIT is the short commit of the source tree that the tool was built from, followed by ``+changes`` when tracked files differ from it, or ``nocommit`` when the source tree is no git work tree.
NNN is the first free counter from 001.
A folder given with ``--out`` that already holds a ``results.csv`` is refused.

.. list-table:: Run folder
   :header-rows: 1
   :widths: 32 12 56

   * - Path
     - Written by
     - Holds
   * - ``run.txt``
     - run
     - The lines ``command:``, ``commit:``, one ``kit file:`` for each kit, ``jobs:`` and ``ratio n:``.
   * - ``results.csv``
     - run
     - The rows of every worker, merged in the order of the jobs.
   * - ``KIT_CORNER/``
     - worker
     - One folder for each kit and corner, for example ``sky130_tt``.
   * - ``KIT_CORNER/.spiceinit``
     - worker
     - The copy of the kit's spiceinit file.
   * - ``KIT_CORNER/diode_circuit.sp``
     - worker
     - The kit circuit as ngspice loaded it.
   * - ``KIT_CORNER/ngspice.log``
     - worker
     - Every line that ngspice printed, and every command sent to it after ``>``.
   * - ``KIT_CORNER/results.csv``
     - worker
     - The rows of this corner.

Progress
~~~~~~~~

Progress goes to standard error, one line for each stage and worker.
The worker's lines give the seconds since the worker started.

.. list-table:: Progress lines
   :header-rows: 1
   :widths: 55 45

   * - Line
     - Printed
   * - ``run NAME: N workers, at most J at once, folder PATH``
     - When the run starts.
   * - ``KIT/CORNER: worker PID started``
     - When a worker is started.
   * - ``KIT/CORNER: T s  load N instances of C classes, VERSION``
     - Before the models are loaded.
   * - ``KIT/CORNER: T s  loaded``
     - After the models are loaded.
   * - ``KIT/CORNER: T s  diode_transfer at TEMP C, P points``
     - Before each transfer sweep.
   * - ``KIT/CORNER: T s  diode at I_D and n I_D at TEMP C``
     - Before each pair of operating points.
   * - ``KIT/CORNER: T s  wrote R rows, F failed``
     - When the worker has written its results.
   * - ``KIT/CORNER: worker PID ended with status S``
     - When a worker ends.
   * - ``worst V_T - V_THav in mV over geometries (two-current, n = N)``, then one line for each class, corner and role
     - After the workers, when no row failed.
   * - ``KIT/CORNER: no results; the deck and log are in FOLDER``
     - For a worker that wrote no results.
   * - ``run NAME: R rows, F failed, M of N workers without results: complete``
     - At the end. The last word is ``INCOMPLETE`` when the run exits 1.

Kit file
~~~~~~~~

A kit is described in ``kits/KIT.toml``.
An unknown key, a missing key or a value of the wrong type is an error that gives the file and line.

.. list-table:: Top-level keys
   :header-rows: 1
   :widths: 20 80

   * - Key
     - Meaning
   * - ``name``
     - The kit's name.
   * - ``spiceinit``
     - Path of the file that each worker copies as ``.spiceinit``. It must exist.
   * - ``environment``
     - Optional table of variables, set by each worker before libngspice starts.
   * - ``model_folders``
     - Paths of the folders that hold the kit models. Each must exist.
   * - ``geometry_scale``
     - Metres per unit of the kit file's sizes, used to check the sizes against the model bins.
   * - ``[[corner]]``
     - One table for each corner.
   * - ``[[class]]``
     - One table for each device class.

.. list-table:: Corner keys
   :header-rows: 1
   :widths: 20 80

   * - Key
     - Meaning
   * - ``name``
     - The corner's name, given once in the file.
   * - ``models``
     - The text placed in the circuit to load the corner's models, for example a ``.lib`` line.
   * - ``liberty``
     - Path of the corner's Liberty file, whose header gives the corner's supply and temperature.

.. list-table:: Class keys
   :header-rows: 1
   :widths: 20 80

   * - Key
     - Meaning
   * - ``name``
     - The class's name, given once in the file.
   * - ``polarity``
     - ``"n"`` or ``"p"``.
   * - ``instance``
     - The instance line of one device, with the placeholders below.
   * - ``vth``
     - The ngspice vector of the device's vth, with ``{name}`` for the instance name.
   * - ``vth_sign``
     - ``"magnitude"`` when the kit reports a p-channel vth positive, ``"signed"`` when it reports it negative.
   * - ``rated_supply``
     - The class's rated supply in volts.
   * - ``bins``
     - Optional table ``{ file, subcircuit }`` naming the model file and the subcircuit whose model cards hold the bins. When it is given, every geometry must lie in a bin.
   * - ``lengths``
     - Table ``{ width, values }``, the length set at one width.
   * - ``widths``
     - Table ``{ length, values }``, the width set at one length, which must be the shortest of the length set.
   * - ``cells``
     - Array of ``[width, length]`` pairs, the geometries that the kit's standard cells use.

A geometry that stands in more than one set is one instance, and the ``sets`` column of the results names every set that holds it.
A bin holds a geometry when lmin, lmax, wmin and wmax of its model card hold the size scaled by geometry_scale, ends included.
A model card with none of the four limits holds every size, and a card with only some of them is an error.

.. list-table:: Placeholders of instance and vth
   :header-rows: 1
   :widths: 20 80

   * - Placeholder
     - Replaced by
   * - ``{name}``
     - ``dutK``, the name of instance K.
   * - ``{drain}``
     - ``drainK``.
   * - ``{gate}``
     - ``gateK``.
   * - ``{source}``, ``{bulk}``
     - ``0`` for an n-channel class and ``supply`` for a p-channel class.
   * - ``{width}``, ``{length}``
     - The size as the kit file gives it.

The instance line must use every placeholder of the table, and vth must use ``{name}``.
The vth vector is lower-cased before it is read.

``$VAR`` and ``${VAR}`` are replaced by the environment variable VAR in every path, in ``models`` and in the values of ``environment``.
A variable that is unset or empty is an error that names it.
``$KIT_DIR`` and ``${KIT_DIR}`` in ``models`` are replaced by the folder of the kit file.
A path that is relative after expansion is taken from the folder of the kit file.
The ``models`` text is placed in the circuit as it stands, so an include of a file beside the kit file uses ``$KIT_DIR``.

Liberty header
~~~~~~~~~~~~~~

The header of each corner's Liberty file is read when the kit file is read, from the library group that begins the file up to its first cell group.
A missing attribute, an attribute repeated with another value, a value that is not a number and an unknown unit are errors that give the file and line.

.. list-table:: Liberty attributes read
   :header-rows: 1
   :widths: 45 55

   * - Attribute
     - Use
   * - ``nom_voltage``
     - The corner's supply. It sets the sweep end and is what the bench checks SIGNOFF_VDD against.
   * - ``nom_temperature``
     - The corner's Liberty temperature. The bench checks SIGNOFF_TEMP against it.
   * - ``nom_process``
     - Read.
   * - ``default_operating_conditions``
     - Names the operating_conditions group, which must exist. The name is listed.
   * - ``voltage``, ``temperature``, ``process`` of that group
     - Read. Voltage and temperature must equal nom_voltage and nom_temperature.
   * - ``input_threshold_pct_rise``, ``input_threshold_pct_fall``, ``output_threshold_pct_rise``, ``output_threshold_pct_fall``, ``slew_lower_threshold_pct_rise``, ``slew_lower_threshold_pct_fall``, ``slew_upper_threshold_pct_rise``, ``slew_upper_threshold_pct_fall``
     - Read and listed. Each must lie from 0 to 100.
   * - ``slew_derate_from_library``
     - Read and listed.
   * - ``time_unit``
     - Read and listed, in fs, ps, ns, us, ms or s.
   * - ``voltage_unit``
     - Read and listed, in uV, mV or V.
   * - ``capacitive_load_unit``
     - Read and listed, a positive value in pf or ff.

Results
~~~~~~~

``results.csv`` has one row for each device, corner and role, with a header line of the column names.
Voltages are signed as the device sees them, so V_GS, vth and V_T of a p-channel device are negative.
Currents and excess voltages are magnitudes and keep the same sign for both polarities.
A failed row leaves the columns from ``n`` to ``error_mv`` empty.

.. list-table:: Columns of results.csv
   :header-rows: 1
   :widths: 16 12 72

   * - Column
     - Unit
     - Meaning
   * - ``kit``
     -
     - The kit's name.
   * - ``class``
     -
     - The device class.
   * - ``polarity``
     -
     - ``n`` or ``p``.
   * - ``width``
     - kit unit
     - The width as the kit file gives it, in um on sky130.
   * - ``length``
     - kit unit
     - The length as the kit file gives it, in um on sky130.
   * - ``sets``
     -
     - The geometry sets that hold the device, among ``length``, ``width`` and ``cell``, separated by spaces.
   * - ``corner``
     -
     - The corner.
   * - ``role``
     -
     - ``liberty`` for the corner's Liberty temperature, ``25C`` for 25 C.
   * - ``temperature``
     - C
     - The temperature of the analyses.
   * - ``status``
     -
     - ``ok`` or ``failed``.
   * - ``n``
     -
     - The current ratio.
   * - ``id1``
     - A
     - I_D.
   * - ``id2``
     - A
     - n I_D.
   * - ``vgs2_target``
     - V
     - The V_GS at which V_ex reaches the V_ex2 target on the transfer curve, signed.
   * - ``vgs1``
     - V
     - V_GS at I_D, signed.
   * - ``vgs2``
     - V
     - V_GS at n I_D, signed.
   * - ``landing_mv``
     - mV
     - abs(vgs2) - abs(vgs2_target), positive when V_GS2 lands above its target in magnitude.
   * - ``vth1``
     - V
     - vth at I_D, signed.
   * - ``vth2``
     - V
     - vth at n I_D, signed.
   * - ``vex1``
     - V
     - V_ex1 = V_GS1 - vth1, of magnitudes.
   * - ``vex2``
     - V
     - V_ex2 = V_GS2 - vth2, of magnitudes.
   * - ``vt``
     - V
     - The two-current V_T, signed.
   * - ``vth_mean``
     - V
     - V_THav, signed.
   * - ``error_mv``
     - mV
     - vt - vth_mean. A p-channel V_T whose magnitude is too large gives a negative error.
   * - ``reason``
     -
     - Why a failed row failed, empty for a row that is ok.

Bench threshold
~~~~~~~~~~~~~~~

``uvt-kitcheck bench threshold`` runs the extraction of one corner in its own process, without a worker process, and the signoff tool calls it once for each corner.
It reads the corner and its files from environment variables.

.. list-table:: Variables read by the bench
   :header-rows: 1
   :widths: 24 76

   * - Variable
     - Use
   * - SIGNOFF_CORNER
     - The corner, by its name in the kit file.
   * - SIGNOFF_VDD
     - Must equal nom_voltage of the corner's Liberty header.
   * - SIGNOFF_TEMP
     - Must equal nom_temperature of the corner's Liberty header.
   * - SIGNOFF_HEADER
     - The file of model includes, which must exist. It is included in place of the corner's ``models`` text.
   * - SIGNOFF_NETLIST
     - The subcircuits of the signoff cells, included after the header. The model of every device in it must be the bins subcircuit of a class, and its width and length must be a cell geometry of that class.
   * - SIGNOFF_DIR
     - The bench's folder. The worker folder is ``SIGNOFF_DIR/worker``.

When every device has been extracted, the bench prints its figures on standard output as ``name = value`` lines, in the order of the table.

.. list-table:: Figures of bench threshold
   :header-rows: 1
   :widths: 34 8 58

   * - Figure
     - Unit
     - Meaning
   * - ``CLASS_vt_error_liberty_mv``
     - mV
     - The worst abs(error_mv) over the geometries of the class at the corner's Liberty temperature.
   * - ``CLASS_vt_error_25c_mv``
     - mV
     - The same at 25 C.
   * - ``CLASS_vt_error_mv``
     - mV
     - The larger of the two.
   * - ``landing_mv``
     - mV
     - The largest abs(landing_mv) over every device at both temperatures.
   * - ``sweep_margin_v``
     - V
     - The least, over the classes, of the class's sweep end less SIGNOFF_VDD.

The three CLASS figures are printed for each class of the kit in turn, and landing_mv and sweep_margin_v follow once.

Special cases
-------------

Exit status
~~~~~~~~~~~

.. list-table:: Exit status
   :header-rows: 1
   :widths: 10 26 64

   * - Status
     - Command
     - Meaning
   * - 0
     - all
     - Done. Every device was extracted.
   * - 1
     - run
     - A worker ended with another status, a corner has no results, or a row failed. The run still merges and writes the results that the workers wrote.
   * - 1
     - worker, bench threshold
     - The extraction failed for one or more devices. Each is listed on standard error with its class, geometry, role and reason, and the bench prints no figures.
   * - 2
     - all
     - Bad input, such as a command line that the parser refuses, an unknown kit or corner, a corner given twice, a missing file, a garbled kit file or Liberty header, a geometry outside every model bin, a SIGNOFF variable that disagrees with the Liberty header, or a run folder that already holds results. The message names the cause.
   * - 2
     - worker, bench threshold
     - A simulation that failed for the whole circuit. The worker names the folder that holds the deck and log.
   * - 3
     - worker, bench threshold
     - ngspice made a controlled exit. The process ends so that a fresh process reloads the models.

The run reports a worker that a signal ended with the status 128 plus the signal number.
``report`` refuses a run that has a failed row, with status 2.

Device failures
~~~~~~~~~~~~~~~

A device whose extraction fails gets a row with status ``failed`` and a reason, and the other devices of the circuit go on.

.. list-table:: Reasons of failed rows
   :header-rows: 1
   :widths: 50 50

   * - Reason
     - Cause
   * - ``diode_transfer: V_GS - vth never reaches ...``
     - The curve ends before V_ex reaches the V_ex2 target.
   * - ``diode_transfer: I_D is not positive at V_GS ...``
     - The current where V_ex crosses the V_ex2 target is zero or negative.
   * - ``diode_transfer: vth of CLASS reads ...``
     - vth at a point of the sweep does not fit the class's vth_sign.
   * - ``diode at I_D: vth of CLASS reads ...``, ``diode at n I_D: vth of CLASS reads ...``
     - vth at an operating point does not fit the class's vth_sign.
   * - ``V_GS2 landed at ...``
     - V_GS2 lies outside the landing limit around its target.

Simulation failures
~~~~~~~~~~~~~~~~~~~

ngSpice_Command returns 0 even when an analysis fails, so a command fails when any line that ngspice prints for it reports an error.
Such a line holds one of error, could not, couldn't, cannot, can't, not found, no such, failed, unknown, undefined, unrecognized, interrupted, aborted, singular matrix, timestep too small, no simulations run or fatal.
A line about gmin or source stepping that failed is not counted, because the stepping recovers on its own and a final failure prints an error line of its own.
An analysis is accepted only when it made a new plot, announced through the SendInitData callback, with the expected number of points and every vector read at that length.
A previous plot that stays readable after a failed analysis is so never taken for a result.
A failed analysis is reported with its deck and log and is never replaced by a default value.

Sign-off
--------

signoff is a tool that the project needs and does not build, and ``scripts/setup.sh`` stops when it is not on the PATH.
``signoff run signoff/sky130.toml``, from the project's root, runs the threshold bench once for each corner and holds its figures to the ``[[spec]]`` rows of that file.
The last line that signoff prints is the verdict, and only SIGNOFF PASS is signed off.
The ``[[spec]]`` bounds are given and reasoned in ``doc/bounds.rst``.
The ``[[fault]]`` entries apply the planted faults of ``tests/faults/`` and run the golden-device test on each.
The parts that are not built yet stand in ``signoff/pending``, one row each.
CI runs ``.ci/run``, which builds, runs the unit tests and runs signoff, and fails when signoff fails or when an accuracy row stands in ``signoff/pending``.
