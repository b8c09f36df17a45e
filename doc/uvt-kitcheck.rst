uvt-kitcheck
============

uvt-kitcheck measures the threshold voltage of MOS devices on the open process kits through libngspice.
It measures every kit the same way and states the error of each value against the vth that ngspice reports for the same device.
This release builds the engine, three extraction methods (two-current, linear regression and maximum gm), the result cache and the finding that the two diode methods disagree.
It covers the three sky130 device classes nfet_01v8, nfet_01v8_lvt and pfet_01v8_hvt at the corners tt, ff and ss.

Design
------

Workers
~~~~~~~

A run starts one worker process for each kit and corner.
Each worker owns one folder and the one libngspice instance of its process.
The worker copies the kit's spiceinit file into its folder as ``.spiceinit``, changes into the folder, sets HOME to the folder and sets the kit's environment variables.
Only then does it initialise libngspice, because libngspice reads ``.spiceinit`` only during initialisation, from the working folder or else from HOME.
This keeps the kit's settings in force and a developer's own ``.spiceinit`` out.
The worker requires ngspice 45 and runs it with one thread.
It loads the kit models at most once, at the first analysis that the result cache cannot serve.

Kit circuit
~~~~~~~~~~~

The worker writes one circuit, ``kit_circuit.sp``, that holds every device of the kit as its own instance, that is every geometry of every class.
One model load serves all devices, and each analysis drives all instances together.
Geometry is never changed with alter, because ngspice chooses the model bin when it creates an instance.

The circuit sets ``.option reltol=1e-7``, because at ngspice's default of 1e-3 a point of a dc sweep may stop up to 0.1% short in I_D and move the linear-regression V_T.

Each instance sits in the fixture of ``decks/fixture_nmos.sp`` or ``decks/fixture_pmos.sp``.
Three switch resistors set its connection.
The drive switch connects the gate to a drive voltage, the tie switch ties the gate to the drain, and the drain switch puts the drain at the drain bias.
A switch is closed at 1 mΩ and open at 1 TΩ.
With the tie switch closed and the drain switch open the device is diode-connected, and with the tie switch open and the drain switch closed its drain sits at the drain bias.
With the drive switch closed the gate follows the drive voltage, and with it open the bias current sets the gate.
The fixture is written diode-connected and voltage-driven, and every analysis sets all three switches.
The instances are numbered K from 1 in the order of the classes in the kit file and, within a class, in the order of the length set, the width set and the cell geometries.

.. list-table:: Elements of the kit circuit
   :header-rows: 1
   :widths: 18 34 48

   * - Element
     - Connection
     - Role
   * - Vforce
     - force to ground
     - The voltage that the dc sweeps step, 0 V otherwise.
   * - Vsupply
     - supply to ground
     - Source and bulk of the p-channel devices, at the highest sweep end of the kit's classes at the corner.
   * - Vdrain
     - drainbias to ground
     - The drain bias of the n-channel fixtures.
   * - Edrainp
     - drainbiasp to ground
     - The supply voltage less the drain bias, the drain bias of the p-channel fixtures.
   * - VoffsetK
     - offsetK to ground (n) or supply to offsetK (p)
     - The offset of the drive voltage.
   * - EdriveK
     - between driveK and offsetK
     - Sets driveK to the offset plus the gain times the force voltage (n), or to the supply voltage less that sum (p).
   * - RdriveK
     - driveK to gateK
     - The drive switch.
   * - IbiasK
     - into gateK (n) or out of gateK (p)
     - The bias current of the operating points.
   * - RtieK
     - gateK to tieK
     - The tie switch.
   * - RdrainK
     - drainbias (n) or drainbiasp (p) to tieK
     - The drain switch.
   * - VsenseK
     - tieK to drainK (n) or drainK to tieK (p), at 0 V
     - Its branch current is I_D, positive for both polarities.
   * - dutK
     - the class's instance line
     - Drain at drainK and gate at gateK, source and bulk at ground (n) or at supply (p).

The templates are plain ngspice text with placeholders in braces.
Every placeholder of a template must be given and every field given must be used, or the worker stops with an error that names the template.
A placeholder in a comment line counts as used.

.. list-table:: Deck templates
   :header-rows: 1
   :widths: 40 60

   * - Template
     - Placeholders
   * - ``decks/kit_circuit.sp``
     - ``{kit}``, ``{corner}``, ``{models}``, ``{supply}``, ``{instances}``, ``{saves}``
   * - ``decks/fixture_nmos.sp``, ``decks/fixture_pmos.sp``
     - ``{label}``, ``{index}``, ``{closed}``, ``{open}``, ``{device}``
   * - ``decks/instance_bias.sp``
     - ``{index}``, ``{drive}``, ``{tie}``, ``{drain}``, ``{current}``, ``{offset}``, ``{gain}``
   * - ``decks/diode_transfer.sp``, ``decks/transfer_lin.sp``
     - ``{temperature}``, ``{supply}``, ``{drain_voltage}``, ``{instances}``, ``{end}``, ``{step}``
   * - ``decks/diode.sp``
     - ``{temperature}``, ``{supply}``, ``{drain_voltage}``, ``{instances}``
   * - ``decks/diode_sweep.sp``
     - ``{temperature}``, ``{supply}``, ``{drain_voltage}``, ``{instances}``, ``{points}``, ``{last}``

Analyses
~~~~~~~~

Each analysis is filled from one of the four analysis templates diode_transfer, diode, diode_sweep and transfer_lin.
A template sends the whole bias state before its analysis, so that nothing that an earlier analysis left on the shared circuit carries over.
The state is ``option temp=T``, ``alter vsupply dc = S``, ``alter vdrain dc = D`` and ``alter vforce dc = 0``, followed by the six lines of ``decks/instance_bias.sp`` for every instance.
Those lines alter the resistance of RdriveK, RtieK and RdrainK, the dc value of IbiasK and VoffsetK, and the gain of EdriveK.
The last command line of the template is the analysis line.
Blank lines and comment lines, whose first character other than a blank is ``*``, are not sent.

S is the highest sweep end of the kit's classes at the corner.
D is the drain voltage of transfer_lin, 100 mV, and the same value is sent in every analysis.

Each temperature of a corner runs five analyses in the order of the tables below.

.. list-table:: Fixture settings of each analysis
   :header-rows: 1
   :widths: 20 12 12 12 12 12 20

   * - Analysis
     - Drive
     - Tie
     - Drain
     - Bias current
     - Offset
     - Gain
   * - diode_transfer
     - closed
     - closed
     - open
     - 0
     - 0
     - 1
   * - diode at I_D
     - open
     - closed
     - open
     - I_D
     - 0
     - 1
   * - diode at n I_D
     - open
     - closed
     - open
     - n I_D
     - 0
     - 1
   * - diode_sweep
     - closed
     - closed
     - open
     - 0
     - V_GS1
     - (V_GS2 - V_GS1)/19
   * - transfer_lin
     - closed
     - open
     - closed
     - 0
     - 0
     - 1

.. list-table:: Sweeps of the analyses
   :header-rows: 1
   :widths: 16 30 54

   * - Analysis
     - Analysis line
     - Gives
   * - diode_transfer
     - ``dc vforce 0 S 0.005``
     - V_GS of the diode-connected device from 0 V in 5 mV steps to S, with I_D, V_GS and vth of every instance at every point. The two-current method chooses its bias currents from it.
   * - diode at I_D
     - ``op``
     - V_GS1 and vth1 of every instance.
   * - diode at n I_D
     - ``op``
     - V_GS2 and vth2 of every instance.
   * - diode_sweep
     - ``dc vforce 0 19 1``
     - V_GS of each diode-connected device in 20 points from its own V_GS1 to its own V_GS2, with I_D, V_GS and vth at every point. The linear regression fits them.
   * - transfer_lin
     - ``dc vforce 0 S 0.005``
     - V_GS over the points of diode_transfer with the drain at the drain bias D, with I_D, V_GS and vth at every point. The maximum-gm method reads them.

The sweep end of a class is the larger of the class's rated supply and the corner's Liberty supply (nom_voltage), so that the top of the corner's operating range is covered.
The diode_transfer and transfer_lin sweeps of the shared circuit run to the highest sweep end of the kit's classes, and the curve of each device is cut at the sweep end of its own class.

A device keeps the reason of its first failure and is not extracted by the later methods.
A device whose diode_transfer failed is sent a bias current of 0 A at both operating points.
A device that failed at any earlier stage is sent an offset and a gain of 0 in the diode_sweep, so that its gate stays at its source.

The extraction works on magnitudes.
V_GS of a p-channel device is read as the supply voltage less the gate voltage.
vth is converted with the class's vth_sign and is negated for a p-channel device whose kit reports it signed.
A vth whose magnitude is not positive at any point that a method reads fails the device.
The sign of a p-channel value is applied once, when the results are written.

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

Linear regression
~~~~~~~~~~~~~~~~~

The method is the linear regression of An Accurate and Matching-Free Threshold Voltage Extraction Scheme for MOS Transistors, as that document defines it in Model Error Consideration and Table 2.
It fits sqrt(I_D) against V_GS by least squares over the points of the diode_sweep, which run from V_GS1 to V_GS2 of the two-current method.
V_T is the V_GS intercept of the fitted line.
The reference is the mean of vth at the point of the lowest V_GS and the point of the highest V_GS, and the error is V_T less the reference.
A point whose I_D is not positive, and a fit whose slope is not positive, fail the device.

Maximum gm
~~~~~~~~~~

The method is the linear extrapolation of The parameters mismatch model of threshold voltage for the narrow and short channel MOSFET, Threshold Voltage Measurements.
It reads the transfer_lin curve, in which V_DS is the drain bias D.
gm is taken at every interior point of the curve by the three-point derivative for unequal steps.
The largest gm is refined to the vertex of the parabola through gm at that point and its two neighbours, and the vertex is kept between the two neighbours.
gm at the vertex is the value of that parabola there, and I_D at the vertex is the value of the parabola through I_D at the same three points.
The tangent through that point meets the V_GS axis at the intercept, and V_TH is the intercept less V_DS/2.
The reference is vth interpolated linearly at the V_GS of the vertex, and the error is V_TH less the reference.
A largest gm at the first or the last interior point fails the device, because the curve then holds no maximum.
So does a largest gm that is not positive.

Temperatures
~~~~~~~~~~~~

Every corner is extracted at its Liberty temperature (nom_temperature) and again at 25 C, each with its own five analyses and its own choice of I_D.
The values at 25 C separate the process split from the temperature shift.
At a corner whose Liberty temperature is 25 C the extraction runs once, and its rows are written under both roles.

Findings
~~~~~~~~

A finding marks a device whose values disagree by more than the design allows.
This release builds one finding, method_disagreement.
The two diode methods work on the same device between the same V_GS1 and V_GS2, so their V_T may differ by no more than 25 mV.
A device whose two-current V_T and linear-regression V_T differ by more than that gets a finding.
Its value is the two-current V_T less the linear-regression V_T, signed as the results report them, so the value of a p-channel device is negative when its two-current V_T is the larger in magnitude.
Findings are judged only over a run in which no row failed.
The comparison of maximum gm, moved to the diode's mean V_DS by the device's own DIBL, is not built and stands in ``signoff/pending``.

Result cache
~~~~~~~~~~~~

A worker with a cache folder keeps the vectors of every analysis that it runs and serves an analysis from the folder when it holds the same analysis.
Each result is stored under a key, the SHA-256 of the pieces below in order.
Each piece is hashed after its length, so that two lists of pieces cannot run together into the same bytes.

.. list-table:: Pieces of a cache key
   :header-rows: 1
   :widths: 16 84

   * - Key
     - Pieces
   * - context
     - The cache format number, the ngspice version that libngspice reports, the text of the kit circuit and the worker's ``.spiceinit``. Then, for each model folder of the kit, the number of files under it at any depth, following linked folders, and, in the order of their paths, each file's path relative to the folder and its SHA-256.
   * - result
     - The context, the number of state commands and each command in the order sent, the analysis line, the expected number of points, and the number of vectors read and each vector's name.

A change to the kit circuit, the spiceinit file, any model file or the ngspice version therefore changes every key, and a change to the bias state changes the key of its analysis.
Only files under the model folders enter the key.
Before it hashes them, a worker with a cache follows the corner's models text through its ``.include``, ``.inc`` and ``.lib FILE SECTION`` lines, into every file they name and every section of a library, and takes the files of the ``osdi`` lines of the ``.spiceinit``.
A file so reached that lies under no model folder stops the worker with a message that names the file and the kit file, because the key would not follow a change to it.
The sky130 kit file therefore lists ``libs.ref/sky130_fd_pr/spice`` beside ``libs.tech/combined``, whose corner files include models from there.
The format number is raised when the layout of an entry changes, so that older entries are no longer found.

An entry is the file ``KEY.entry`` in the cache folder.
It begins with a text header of four lines and ends with a binary payload.

.. list-table:: Layout of a cache entry
   :header-rows: 1
   :widths: 36 64

   * - Part
     - Holds
   * - ``uvt-kitcheck cache entry``
     - The title line.
   * - ``format F``
     - The cache format number.
   * - ``key KEY``
     - The key, 64 lower-case hex digits, the same as in the file name.
   * - ``payload HASH SIZE``
     - The SHA-256 of the payload and its size in bytes.
   * - payload
     - For each vector in the order of the names, the name on a line, the number of values on a line, and the values as 8-byte little-endian IEEE doubles.

A worker writes an entry to ``KEY.entry.tmp.PID.COUNTER`` in the cache folder and renames it into place, so that workers that share a folder and store the same key leave one whole entry.
A failed analysis is never stored.
An analysis that ngspice completed is stored even when a device then fails its extraction.

The worker initialises libngspice before it reads the cache, because the ngspice version is part of the key.
It loads the kit circuit only at the first analysis that the cache cannot serve, so a run that the cache serves whole loads no models.

A run uses the cache folder beside the executable unless its options move or drop it, and in a normal build that folder is ``build/cache``.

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
       ``--cache DIR``, the cache folder, by default ``cache`` beside the executable.
       ``--no-cache``, no cache, so that every analysis runs and nothing is stored. It cannot be given with ``--cache``.
     - Extracts every device of the kit at the corners, one worker process per kit and corner, merges the results, judges the findings and prints the run folder's path on standard output. With ``--kit all`` it runs every kit of the kits folder.
   * - ``uvt-kitcheck report``
     - ``--run DIR``, required.
       ``--report R``, ``two_current`` or ``methods``, by default ``two_current``.
       ``--out FILE``, by default standard output.
     - Writes a reStructuredText report of a run. ``two_current`` gives the worst two-current error of each class and corner and a table of every device. ``methods`` gives the worst error of each method, the method-disagreement findings from ``findings.csv`` and, for each class and corner, a table of every device by the three methods.
   * - ``uvt-kitcheck bench threshold``
     - ``--kit KIT``, by default sky130.
       ``--ratio N``, as for run.
     - Extracts the devices of one corner as a signoff bench and prints its figures.
   * - ``uvt-kitcheck cache check``
     - ``--cache DIR``, by default ``cache`` beside the executable.
     - Reads every entry of the cache folder and prints the folder and the number of entries. It fails on the first damaged entry.
   * - ``uvt-kitcheck worker``
     - ``--kit``, ``--corner``, ``--folder``, ``--ratio``, ``--cache``
     - Internal. Started by run for one corner, and not listed in the help. Without ``--cache`` it uses no cache.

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
     - The lines ``command:``, ``commit:``, one ``kit file:`` for each kit, ``jobs:``, ``ratio n:`` and ``cache:``. The cache line gives the absolute path of the cache folder, or ``none`` with ``--no-cache``.
   * - ``results.csv``
     - run
     - The rows of every worker, merged in the order of the jobs.
   * - ``findings.csv``
     - run
     - The findings of the run. It is written only when the run has rows and none of them failed.
   * - ``KIT_CORNER/``
     - worker
     - One folder for each kit and corner, for example ``sky130_tt``.
   * - ``KIT_CORNER/.spiceinit``
     - worker
     - The copy of the kit's spiceinit file.
   * - ``KIT_CORNER/kit_circuit.sp``
     - worker
     - The kit circuit as the worker gives it to ngspice.
   * - ``KIT_CORNER/ngspice.log``
     - worker
     - Every line that ngspice printed, and every command sent to it after ``>``.
   * - ``KIT_CORNER/results.csv``
     - worker
     - The rows of this corner.

Progress
~~~~~~~~

Progress goes to standard error, one line for each stage and worker.
Each line is written in one call, so that the lines of workers that share standard error do not run into each other.
The worker's lines give the seconds since the worker started.
P is the number of points of the diode_transfer sweep.
An analysis line ends in ``, from the cache`` when the cache serves the analysis.

.. list-table:: Progress lines
   :header-rows: 1
   :widths: 55 45

   * - Line
     - Printed
   * - ``run NAME: N workers, at most J at once, folder PATH``
     - When the run starts.
   * - ``KIT/CORNER: worker PID started``
     - When a worker is started.
   * - ``KIT/CORNER: T s  cache FOLDER``
     - When the worker uses a cache, before its first analysis.
   * - ``KIT/CORNER: T s  load N instances of C classes, VERSION``
     - Before the models are loaded, at the first analysis that the cache cannot serve.
   * - ``KIT/CORNER: T s  loaded``
     - After the models are loaded.
   * - ``KIT/CORNER: T s  diode_transfer at TEMP C, P points``
     - Before each diode_transfer.
   * - ``KIT/CORNER: T s  diode at I_D at TEMP C``
     - Before each op at I_D.
   * - ``KIT/CORNER: T s  diode at N I_D at TEMP C``
     - Before each op at n I_D, with N the ratio n.
   * - ``KIT/CORNER: T s  diode_sweep at TEMP C, 20 points``
     - Before each diode_sweep.
   * - ``KIT/CORNER: T s  transfer_lin at TEMP C, P points``
     - Before each transfer_lin.
   * - ``KIT/CORNER: T s  wrote R rows, F failed``
     - When the worker has written its results.
   * - ``KIT/CORNER: worker PID ended with status S``
     - When a worker ends.
   * - ``worst V_T - reference in mV over geometries (two-current with n = N, linear regression, maximum gm)``, then one line for each class, corner and role with the worst error and its W/L for each of the three methods
     - After the workers, when the run has rows and none of them failed.
   * - ``F method-disagreement findings (two-current against linear regression, more than L mV)``
     - After the worst errors.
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
     - Paths of the folders that hold the kit models. Each must exist. Their files enter the cache key.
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
Voltages are signed as the device sees them, so V_GS, V_DS, vth, V_T and V_TH of a p-channel device are negative.
Currents, gm, the regression slope and excess voltages are magnitudes and keep the same sign for both polarities.
Each error is the signed value less its signed reference, so a p-channel value whose magnitude is too large gives a negative error.
A row is ok only when all three methods worked.
A failed row leaves every column from ``n`` to ``gm_error_mv`` empty, and a failed row that holds a value in any of them is an error when the file is read.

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
     - The V_GS at which V_ex reaches the V_ex2 target on the transfer curve.
   * - ``vgs1``
     - V
     - V_GS at I_D.
   * - ``vgs2``
     - V
     - V_GS at n I_D.
   * - ``landing_mv``
     - mV
     - abs(vgs2) - abs(vgs2_target), positive when V_GS2 lands above its target in magnitude.
   * - ``vth1``
     - V
     - vth at I_D.
   * - ``vth2``
     - V
     - vth at n I_D.
   * - ``vex1``
     - V
     - V_ex1 = V_GS1 - vth1, of magnitudes.
   * - ``vex2``
     - V
     - V_ex2 = V_GS2 - vth2, of magnitudes.
   * - ``vt``
     - V
     - The two-current V_T.
   * - ``vth_mean``
     - V
     - V_THav.
   * - ``error_mv``
     - mV
     - vt - vth_mean.
   * - ``lr_points``
     -
     - The number of points of the linear regression.
   * - ``lr_vgs_low``
     - V
     - The lowest V_GS of the fit in magnitude.
   * - ``lr_vgs_high``
     - V
     - The highest V_GS of the fit in magnitude.
   * - ``lr_slope``
     - sqrt(A)/V
     - The slope of sqrt(I_D) against V_GS, of magnitudes.
   * - ``lr_vt``
     - V
     - The linear-regression V_T.
   * - ``lr_vth_low``
     - V
     - vth at the lowest point.
   * - ``lr_vth_high``
     - V
     - vth at the highest point.
   * - ``lr_vth_mean``
     - V
     - The linear-regression reference, the mean of lr_vth_low and lr_vth_high.
   * - ``lr_error_mv``
     - mV
     - lr_vt - lr_vth_mean.
   * - ``gm_vds``
     - V
     - V_DS of the transfer_lin sweep.
   * - ``gm_vgs``
     - V
     - V_GS of the largest gm.
   * - ``gm_max``
     - S
     - The largest gm.
   * - ``gm_id``
     - A
     - I_D at gm_vgs.
   * - ``gm_intercept``
     - V
     - The V_GS intercept of the tangent at gm_vgs.
   * - ``gm_vt``
     - V
     - The maximum-gm V_TH, gm_intercept - gm_vds/2.
   * - ``gm_vth``
     - V
     - The maximum-gm reference, vth at gm_vgs.
   * - ``gm_error_mv``
     - mV
     - gm_vt - gm_vth.
   * - ``reason``
     -
     - Why a failed row failed, empty for a row that is ok.

Findings file
~~~~~~~~~~~~~

``findings.csv`` has a header line of the column names and one row for each finding.
A run without findings writes the header line alone.
Reading a row whose finding is not known is an error.

.. list-table:: Columns of findings.csv
   :header-rows: 1
   :widths: 16 12 72

   * - Column
     - Unit
     - Meaning
   * - ``kit``, ``class``, ``width``, ``length``, ``corner``, ``role``, ``temperature``
     -
     - The device and analysis, as in ``results.csv``.
   * - ``finding``
     -
     - ``method_disagreement``.
   * - ``detail``
     -
     - What the value compares, ``two-current less linear regression``.
   * - ``value_mv``
     - mV
     - The two-current V_T less the linear-regression V_T, signed as reported.
   * - ``limit_mv``
     - mV
     - The limit that the value's magnitude exceeds.

Bench threshold
~~~~~~~~~~~~~~~

``uvt-kitcheck bench threshold`` runs the extraction of one corner in its own process, without a worker process and without a cache, and the signoff tool calls it once for each corner.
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
     - The worst abs(error_mv) of the two-current method over the geometries of the class at the corner's Liberty temperature.
   * - ``CLASS_vt_error_25c_mv``
     - mV
     - The same at 25 C.
   * - ``CLASS_vt_error_mv``
     - mV
     - The larger of the two.
   * - ``CLASS_lr_vt_error_liberty_mv``, ``CLASS_lr_vt_error_25c_mv``, ``CLASS_lr_vt_error_mv``
     - mV
     - The same three for linear regression, from lr_error_mv.
   * - ``CLASS_gm_vt_error_liberty_mv``, ``CLASS_gm_vt_error_25c_mv``, ``CLASS_gm_vt_error_mv``
     - mV
     - The same three for maximum gm, from gm_error_mv.
   * - ``method_disagreements``
     -
     - The number of method-disagreement findings over every device at both temperatures.
   * - ``landing_mv``
     - mV
     - The largest abs(landing_mv) over every device at both temperatures.
   * - ``sweep_margin_v``
     - V
     - The least, over the classes, of the class's sweep end less SIGNOFF_VDD.

The nine CLASS figures are printed for each class of the kit in turn, and method_disagreements, landing_mv and sweep_margin_v follow once.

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
     - Done. Every device was extracted, or for cache check every entry was read whole.
   * - 1
     - run
     - A worker ended with another status, a corner has no results, or a row failed. The run still merges and writes the results that the workers wrote.
   * - 1
     - worker, bench threshold
     - The extraction failed for one or more devices. Each is listed on standard error with its class, geometry, role and reason, and the bench prints no figures.
   * - 2
     - all
     - Bad input, such as a command line that the parser refuses, an unknown kit or corner, a corner given twice, a missing file, a garbled kit file or Liberty header, a geometry outside every model bin, a SIGNOFF variable that disagrees with the Liberty header, a run folder that already holds results, or a damaged cache entry. The message names the cause.
   * - 2
     - worker, bench threshold
     - A simulation that failed for the whole circuit. The worker names the folder that holds the deck and log.
   * - 3
     - worker, bench threshold
     - ngspice made a controlled exit. The process ends so that a fresh process reloads the models.

The run reports a worker that a signal ended with the status 128 plus the signal number.
``report`` refuses a run that has a failed row, with status 2, and ``report --report methods`` also refuses a run without ``findings.csv``.

Device failures
~~~~~~~~~~~~~~~

A device whose extraction fails gets a row with status ``failed`` and a reason, and the other devices of the circuit go on.
The reason begins with the stage that failed.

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
   * - ``two-current: V_GS2 landed at ...``
     - V_GS2 lies outside the landing limit around its target.
   * - ``diode_sweep: vth of CLASS reads ...``
     - vth at a point of the diode_sweep does not fit the class's vth_sign.
   * - ``diode_sweep: point K of the regression has ...``
     - I_D at a point is not positive, or V_GS or vth there is not finite.
   * - ``diode_sweep: sqrt(I_D) does not rise with V_GS over ...``
     - The slope of the fit is not positive.
   * - ``transfer_lin: vth of CLASS reads ...``
     - vth at a point of the transfer_lin curve does not fit the class's vth_sign.
   * - ``transfer_lin: point K of the transfer_lin curve is not finite``
     - I_D or vth at a point is not finite.
   * - ``transfer_lin: gm is largest at the start of the sweep ...``, ``transfer_lin: gm is largest at the end of the sweep ...``
     - The largest gm lies at the first or the last interior point.
   * - ``transfer_lin: gm is nowhere positive``
     - The largest gm is zero or negative.

Damaged cache entries
~~~~~~~~~~~~~~~~~~~~~

An entry is damaged when it is truncated, when its payload fails the hash of its header, when it holds the key of another entry, when it has bytes past the payload size of its header, or when its header or payload does not parse.
An entry of another cache format number is refused too.
A worker that reads a damaged entry stops with status 2, and the run ends incomplete.
The message names the entry, says what is wrong with it and says that deleting the entry makes the next run recompute it.

``uvt-kitcheck cache check`` reads every entry of a folder in the same way and fails with status 2 on the first damaged one.
It also refuses a file ending in ``.entry`` whose name is no 64-character key.
A worker stopped while it wrote leaves a ``KEY.entry.tmp.PID.COUNTER`` file, which the workers never read and cache check ignores.

Simulation failures
~~~~~~~~~~~~~~~~~~~

ngSpice_Command returns 0 even when an analysis fails, so a command fails when any line that ngspice prints for it reports an error.
Such a line holds one of error, could not, couldn't, cannot, can't, not found, no such, failed, unknown, undefined, unrecognized, interrupted, aborted, singular matrix, timestep too small, no simulations run or fatal.
A line about gmin or source stepping that failed is not counted, because the stepping recovers on its own and a final failure prints an error line of its own.
An analysis is accepted only when it made a new plot, announced through the SendInitData callback, with the expected number of points and every vector read at that length.
A previous plot that stays readable after a failed analysis is so never taken for a result.
A failed analysis is reported with its deck and log, is never replaced by a default value and is never stored in the cache.

Sign-off
--------

signoff is a tool that the project needs and does not build, and ``scripts/setup.sh`` stops when it is not on the PATH.
``signoff run signoff/sky130.toml``, from the project's root, runs the threshold bench once for each corner and holds its figures to the ``[[spec]]`` rows of that file.
Each method has a V_T row for each class, and landing_mv and sweep_margin_v have one row each.
method_disagreements is printed and held to no row.
The last line that signoff prints is the verdict, and only SIGNOFF PASS is signed off.
The ``[[spec]]`` bounds are given and reasoned in ``doc/bounds.rst``.
The ``[[fault]]`` entries apply the four planted faults of ``tests/faults/``, swapped_gate_voltages, ratio_for_root, p_channel_sign and dropped_vds_half, and run the golden-device test on each.
The parts that are not built yet stand in ``signoff/pending``, one row each.
CI runs ``.ci/run``, which builds, runs the unit tests and runs signoff, and fails when signoff fails or when an accuracy row stands in ``signoff/pending``.
