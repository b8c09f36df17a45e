uvt-kitcheck
============

uvt-kitcheck measures the threshold voltage of MOS devices on the open process kits through libngspice.
It measures every kit the same way and states the error of each value against the vth that ngspice reports for the same device.
This release builds the engine, three extraction methods (two-current, linear regression and maximum gm), the DIBL, width, roll-off and body trends, the bin-edge probes, the four device findings, the V_ex2 ladder, the level-3 class and cell cards and the result cache.
The four device findings are method disagreement, bin jump, corner ordering and the model-error term of the two-current method.
It covers the three sky130 device classes nfet_01v8, nfet_01v8_lvt and pfet_01v8_hvt and the four ihp-sg13g2 device classes sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos and sg13_hv_pmos, each kit at its corners tt, ff and ss.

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

The run starts at most ``--jobs`` workers at once, by default as many as the CPUs in the affinity mask of its process, which ``taskset`` and cpusets narrow.
It passes its own process id to each worker and to the card check, which ask the kernel for SIGTERM when the run dies (prctl PR_SET_PDEATHSIG).
A child whose run died before that request ends at once, so no worker outlives its run, even a run ended by SIGKILL.

A run that catches SIGTERM, SIGINT or SIGHUP starts no more workers, sends SIGTERM to every worker and to the card check, waits for them and exits with 128 plus the signal number.
It sends SIGTERM whichever signal it caught, because libngspice takes SIGINT to interrupt the running command, which fails the analysis and leaves the worker running.
The workers and the card check therefore block SIGINT.
A signal that the run inherits as ignored, as SIGHUP is under nohup, stays ignored.
A worker that a signal ends while it writes a cache entry or a results file removes the temporary file before it ends, so that a stopped run leaves only whole files.
Only SIGKILL and a crash can leave a temporary file.

The run locks its folder for its whole life with a flock on ``run.lock``, which holds the run's process id, and a second run into a locked folder is refused.
The workers and the card check inherit the lock, so the folder stays locked while any of them is alive.
The kernel drops the lock when the last of them ends, so a lock is never stale.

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
The instances are numbered K from 1 in the order of the classes in the kit file and, within a class, in the order of the length set, the width set, the cell geometries and the bin-edge probes.

Vbody sets the source-bulk voltage V_SB of every device.
Ebulkn holds the bulk of the n-channel devices at -V(body), and Ebulkp holds the bulk of the p-channel devices at the supply voltage plus V(body), so that V_SB equals V(body) for both polarities.

.. list-table:: Elements of the kit circuit
   :header-rows: 1
   :widths: 18 34 48

   * - Element
     - Connection
     - Role
   * - Vforce
     - force to ground
     - The voltage that the gate sweeps step, 0 V otherwise.
   * - Vsupply
     - supply to ground
     - Source of the p-channel devices, at the highest sweep end of the kit's classes at the corner.
   * - Vdrain
     - drainbias to ground
     - The drain bias of the n-channel fixtures, which the output sweep steps.
   * - Edrainp
     - drainbiasp to ground
     - The supply voltage less the drain bias, the drain bias of the p-channel fixtures.
   * - Vbody
     - body to ground
     - The V_SB of the body analyses, 0 V otherwise.
   * - Ebulkn
     - bulkn to ground
     - Sets bulkn to -V(body), the bulk of the n-channel devices.
   * - Ebulkp
     - bulkp to supply
     - Sets bulkp to the supply voltage plus V(body), the bulk of the p-channel devices.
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
     - Drain at drainK, gate at gateK, source at ground (n) or at supply (p), and bulk at bulkn (n) or at bulkp (p).

The circuits are filled from the netlist templates in ``decks/``, which are decks.
The analyses are filled from the command scripts in ``decks/commands/``, which are not decks but the ngspice commands that the worker sends to the loaded circuit one line at a time.
Both are plain ngspice text with placeholders in braces.
Every placeholder of a template or command script must be given and every field given must be used, or the worker stops with an error that names the file.
A placeholder in a comment line counts as used.

.. list-table:: Netlist templates and command scripts
   :header-rows: 1
   :widths: 40 60

   * - File
     - Placeholders
   * - ``decks/kit_circuit.sp``
     - ``{kit}``, ``{corner}``, ``{models}``, ``{supply}``, ``{instances}``, ``{saves}``
   * - ``decks/fixture_nmos.sp``, ``decks/fixture_pmos.sp``
     - ``{label}``, ``{index}``, ``{closed}``, ``{open}``, ``{device}``
   * - ``decks/card_circuit.sp``
     - ``{name}``, ``{polarity}``, ``{count}``, ``{card}``, ``{instances}``
   * - ``decks/card_fixture.sp``
     - ``{label}``, ``{index}``, ``{model}``, ``{width}``, ``{length}``
   * - ``decks/commands/instance_bias.cmd``
     - ``{index}``, ``{drive}``, ``{tie}``, ``{drain}``, ``{current}``, ``{offset}``, ``{gain}``
   * - ``decks/commands/diode_transfer.cmd``, ``decks/commands/transfer_lin.cmd``, ``decks/commands/transfer_dibl.cmd``, ``decks/commands/body.cmd``, ``decks/commands/output.cmd``
     - ``{temperature}``, ``{supply}``, ``{drain_voltage}``, ``{body_voltage}``, ``{instances}``, ``{end}``, ``{step}``
   * - ``decks/commands/diode.cmd``
     - ``{temperature}``, ``{supply}``, ``{drain_voltage}``, ``{body_voltage}``, ``{instances}``
   * - ``decks/commands/diode_sweep.cmd``
     - ``{temperature}``, ``{supply}``, ``{drain_voltage}``, ``{body_voltage}``, ``{instances}``, ``{points}``, ``{last}``
   * - ``decks/commands/card_output.cmd``
     - ``{temperature}``, ``{body}``, ``{gates}``, ``{end}``, ``{step}``

Analyses
~~~~~~~~

Each analysis is filled from one of the eight command scripts diode_transfer, diode, diode_sweep, transfer_lin, transfer_dibl, body, output and capacitance.
A command script sends the whole bias state before its analysis, so that nothing that an earlier analysis left on the shared circuit carries over.
The state is ``option temp=T``, ``alter vsupply dc = S``, ``alter vdrain dc = D``, ``alter vbody dc = B`` and ``alter vforce dc = 0``, followed by the six lines of ``decks/commands/instance_bias.cmd`` for every instance.
Those lines alter the resistance of RdriveK, RtieK and RdrainK, the dc value of IbiasK and VoffsetK, and the gain of EdriveK.
The last command line of the script is the analysis line.
Blank lines and comment lines, whose first character other than a blank is ``*``, are not sent.

S is the highest sweep end of the kit's classes at the corner.
D is the drain voltage of transfer_lin, 100 mV, in every analysis but transfer_dibl, which sends its own drain voltage.
B is 0 V in every analysis but body, which sends its own V_SB.

The classes of a kit form one group for each rated supply, in the order in which the kit file first gives that supply.
transfer_dibl and body run once for each group at each of their bias points.
A device outside the group is sent a gain of 0, so that its gate stays at its source, and so is a device that has failed.
transfer_dibl runs at six drain voltages, evenly spaced from 50 mV to the rated supply of the group.
body runs at V_SB of 0.3 and 0.6 times the rated supply of the group.

Each temperature of a corner runs its analyses in the order of the tables below.
The ladder's analyses run once for each ladder rung other than the V_ex2 target of the main extraction, and only when at least one device has a bias at that rung.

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
   * - transfer_dibl at each drain voltage of each group
     - closed
     - open
     - closed
     - 0
     - 0
     - 1, or 0 outside the group
   * - body at each V_SB of each group
     - closed
     - open
     - closed
     - 0
     - 0
     - 1, or 0 outside the group
   * - output
     - closed
     - open
     - closed
     - 0
     - V_GS2
     - 0
   * - ladder diode at I_D
     - open
     - closed
     - open
     - I_D of the rung
     - 0
     - 1
   * - ladder diode at n I_D
     - open
     - closed
     - open
     - n I_D of the rung
     - 0
     - 1
   * - ladder diode_sweep
     - closed
     - closed
     - open
     - 0
     - V_GS1 of the rung
     - (V_GS2 - V_GS1)/19 of the rung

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
     - V_GS of each diode-connected device in 20 points from its own V_GS1 to its own V_GS2, with I_D, V_GS and vth at every point. The linear regression and the theta fit read them.
   * - transfer_lin
     - ``dc vforce 0 S 0.005``
     - V_GS over the points of diode_transfer with the drain at the drain bias D, with I_D, V_GS and vth at every point. The maximum-gm method reads them, and they give the body term its point at V_SB = 0.
   * - transfer_dibl
     - ``dc vforce 0 S 0.005``
     - The same sweep with the drain at one drain voltage of the group. DIBL reads it.
   * - body
     - ``dc vforce 0 S 0.005``
     - The same sweep as transfer_lin with the bulk at one V_SB of the group. The body term reads it.
   * - output
     - ``dc vdrain 0 S 0.005``
     - I_D of every device with its gate at its own V_GS2, against V_DS from 0 V in 5 mV steps to S. The model-error term reads it.
   * - ladder diode at I_D, ladder diode at n I_D
     - ``op``
     - V_GS1, vth1, V_GS2 and vth2 of every device at the rung.
   * - ladder diode_sweep
     - ``dc vforce 0 19 1``
     - The 20 points of the rung's linear regression.

The sweep end of a class is the larger of the class's rated supply and the corner's Liberty supply (nom_voltage), so that the top of the corner's operating range is covered.
The gate sweeps of the shared circuit run to the highest sweep end of the kit's classes, and the curve of each device is cut at the sweep end of its own class.

A device keeps the reason of its first failure and is not extracted by the later methods, trends or terms.
A device whose diode_transfer failed is sent a bias current of 0 A at both operating points.
A device that failed at any earlier stage is sent an offset and a gain of 0 in the diode_sweep, transfer_dibl, body and output analyses, so that its gate stays at its source.
In the ladder's analyses a device without a bias at the rung is sent a bias current of 0 A, an offset of 0 and a gain of 0.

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

Trends
~~~~~~

Each device gets a DIBL term and a body term, and each class a width term and a roll-off term.
Every slope is that of the least-squares line through its points, and its standard error comes from the residual variance with two degrees of freedom fewer than the points.
A fit needs at least three points, finite values and x values that are not all equal.
Beside each slope stands its reference slope, the same fit of ngspice's vth at the same points.
Slopes are taken on magnitudes.

DIBL is read at a constant current of 100 nA per square, that is 100 nA times W/L, low enough that series resistance and velocity saturation do not enter.
At each transfer_dibl drain voltage, V_TH is the V_GS where I_D first reaches that current, interpolated linearly in log I_D between the two sweep points around it.
The reference vth is interpolated linearly at the same V_GS.
DIBL is minus the slope of V_TH against V_DS, so it is positive when abs(V_TH) falls as V_DS rises.

The body term is the slope of the maximum-gm V_TH against V_SB, over the transfer_lin sweep at V_SB = 0 and the two body sweeps.
Its reference is vth at the V_GS of the largest gm of each sweep.

The class trends are fitted by the run over the rows of each class, corner and role, and written to ``trends.csv``.

.. list-table:: Class trends
   :header-rows: 1
   :widths: 14 30 56

   * - Trend
     - Devices
     - Slope
   * - ``dibl``
     - The shortest device of the length set.
     - Its DIBL, in mV/V.
   * - ``width``
     - The width set.
     - The slope of the maximum-gm V_TH against 1/W, in mV times the kit unit.
   * - ``rolloff``
     - The length set.
     - The slope of the maximum-gm V_TH against 1/L, in mV times the kit unit.
   * - ``body``
     - The longest device of the length set.
     - Its body term, in mV/V.

Model-error term
~~~~~~~~~~~~~~~~

The term is the error of the two-current method that An Accurate and Matching-Free Threshold Voltage Extraction Scheme for MOS Transistors predicts in Model Error Consideration, equation (6),

    1/4 (lambda - theta) V_ex2^2

where V_ex2 is the device's own V_GS2 - vth2.
It is taken on magnitudes and is shown beside the measured two-current error.

lambda comes from the output sweep at V_GS2.
g_ds is taken at every interior point of the sweep by the three-point derivative for unequal steps, and g_ds and I_D are interpolated linearly at V_DS = V_GS2.
Equation (5) of the reference gives I_D = I_0/(1 - lambda V_DS), so lambda = g_ds/(I_D + g_ds V_DS).

theta comes from a fit of equation (5) to the 20 diode_sweep points, where V_DS = V_GS and lambda is known,

    I_D (1 - lambda V_GS) = (beta/2) (V_GS - V_T)^2 / (1 + theta (V_GS - V_T))

by least squares on the relative error of the current.
The fit starts from the best of 300 trial V_T, spaced in proportion to their depth from 1 mV to 3 V below the lowest V_GS, each with beta and theta from a linear least squares.
A Levenberg-Marquardt polish follows on the solver of the card fit, without its refinement, and with the model's own slopes in place of differences.
It ends when a step lowers the error by less than a part in 1e12, or when the next step would move no parameter by more than a part in 1e12 of its value.
A trial step that leaves the model, with V_GS - V_T or 1 + theta (V_GS - V_T) not positive at a point, is rejected.
It fails when it does not end within 200 trial steps, the rejected ones included.
theta may come out negative, and series resistance shows as part of it.
The fit's V_T and the worst relative error of its current over the points are recorded beside lambda and theta.

V_ex2 ladder
~~~~~~~~~~~~

The ladder repeats the two-current method and the linear regression on every device at V_ex2 targets of 0.1 V to 0.6 V in steps of 0.1 V, at each temperature, and writes ``ladder.csv``.
It reproduces the claims of the reference document in Model Error Consideration and Table 2, and gates nothing.
The rung at the V_ex2 target of the main extraction is copied from the main extraction.
Every other rung chooses its bias currents from the device's diode_transfer curve as the main extraction does and runs its own operating points and diode_sweep.

Each rung of a device has a status.
A rung is ``run`` when its two-current value and its linear regression worked.
A rung other than the copied one is ``not_run`` when the device's diode_transfer curve, cut at the class's rated supply, ends with V_GS - vth below the rung's V_ex2, because V_GS2 would then pass the rated supply.
A rung is ``failed`` when the device failed or when the rung's own extraction failed.
A failed rung does not fail the device.

.. list-table:: Reasons of ladder rungs
   :header-rows: 1
   :widths: 50 50

   * - Reason
     - Status and cause
   * - ``V_GS2 would pass the rated supply of R V, where V_GS - vth is X V``
     - ``not_run``. X is V_GS - vth at the end of the cut curve.
   * - ``the device failed, ...``
     - ``failed``. The device's own reason follows.
   * - ``diode_transfer, ...``
     - ``failed``. The rung's bias current cannot be chosen.
   * - ``diode, ...``
     - ``failed``. vth at an operating point of the rung does not fit the class's vth_sign.
   * - ``two-current, ...``
     - ``failed``. V_GS2 of the rung lies outside the landing limit.
   * - ``diode_sweep, ...``
     - ``failed``. The rung's linear regression failed.

Level-3 cards
~~~~~~~~~~~~~

Each class whose kit-file entry names an ``oxide_thickness`` parameter gets ngspice level-3 model cards at each corner, fitted at the corner's Liberty temperature.
A class card is fitted over every geometry of the class, the bin-edge probes left out, and is reported.
A cell card is fitted on each geometry that the kit's cells use, as the cell netlist gives its w and l, and only a cell card can be written to the card library.
A card is a ``.model NAME nmos|pmos level=3`` text with every value in SI units, NSUB in cm^-3 and NFS in cm^-2, one parameter a line.
NSUB is written from NSUB = (GAMMA Cox)^2 / (2 q eps_si) with Cox = eps_ox / TOX, and PHI follows from NSUB, which the card states.
TOX is the kit model's oxide thickness as ``showmod`` answers it for the fitted instance, under the parameter name that the kit file gives, and TNOM is the fit temperature.

The kit currents come from the output command script on the kit circuit, through the cache like every other analysis.
Each card device has its own grid at V_SB = 0 and at the V_SB values of the body command script.
At each V_SB the grid holds 8 V_GS values evenly from the device's maximum-gm V_TH at that V_SB plus 0.1 V to the class's sweep end, and the corner's Liberty supply when it lies between them.
The V_DS values are every 50 mV up to the sweep end, and the Liberty supply.
The kit circuit sweeps the drain in the coarsest of 50, 10 and 5 mV steps that holds all of them.
The card circuit steps its drain through exactly those values, with a table source driven by an index that the dc analysis sweeps, so that an off-grid Liberty supply costs no extra points.

Before the fit the points are split into a fit set and a check set.
The check set holds every second V_GS value counted down from the top, the Liberty supply as V_GS and as V_DS, and for a class card the middle geometry when the geometries are ordered by length and then width.
The end point at the Liberty supply is therefore always checked.
The current error of a card is the relative error abs(I_card - I_kit) / I_kit over the check set, taken only where V_GS is at least 0.1 V above V_TH and V_DS is at least 50 mV, because at V_DS = 0 the kit gives about 1e-32 A.
The fit uses only fit points in the same region.

.. list-table:: Start point of a class card
   :header-rows: 1
   :widths: 16 84

   * - Parameter
     - Start
   * - VTO
     - The maximum-gm V_TH of the longest device of the length set.
   * - KP
     - The largest gm of the same device's transfer_lin curve, times (L - 2 LD) / ((W - 2 WD) V_DS).
   * - THETA
     - The same device's theta from the model-error term.
   * - GAMMA
     - The same device's V_TH against sqrt(PHI + V_SB) - sqrt(PHI), with PHI from the NSUB of GAMMA.
   * - ETA
     - The class DIBL times Cox (L - 2 LD)^3 / 8.15e-22, on the shortest length.
   * - DELTA
     - The width term times 2 Cox / (pi eps_si PHI).
   * - XJ
     - The roll-off against 1/L, less the depletion part of the level-3 short-channel term, over 0.0631353 GAMMA sqrt(PHI).
   * - VMAX, KAPPA, NFS
     - 1e5 m/s, 0.2 and 1e11 cm^-2.
   * - LD, WD
     - 5% of the shortest length and of the least width.

THETA may be negative, as the measured theta of the sky130 devices is, down to -0.3 1/V, so that 1 + THETA (V_GS - V_TH) stays positive over the sweep.
A start value outside its bound is moved to the bound, and a roll-off or width term that the level-3 model cannot give puts XJ or DELTA at its lower bound.
Each such move is a note of the card.
A cell card starts from the same figures of its own device, with the class trends, and keeps DELTA and XJ of the class card of its class and corner.

The fitter loads a circuit of its own with the card and one instance per geometry, and changes the card with ``altermod``, one parameter a line, because ngspice 45 applies only the first of several parameters on one line.
Levenberg-Marquardt fits the relative current error, with every parameter but VTO and THETA on a log scale, and then a refinement fits the error raised to the powers 4, 8 and 16, so that its objective approaches the worst error, the objective of the bound.
The card written is the refined one, and both errors are reported.
The least squares may use half of the evaluation count below and each power an equal share of the rest.
Each stage also stops at a count of iterations, 200 for least squares and 80 for each power, and a fit that stops at a count or leaves a parameter at a bound says so in ``cards.csv``.
NFS is bounded at 1e12 cm^-2, so that the weak-inversion knee VON of the card lies within about 40 mV of its threshold and below the error region.
GAMMA is bounded below by the GAMMA of NSUB = 1e15 cm^-3, because ngspice ends the session on a card whose NSUB is below the intrinsic density.

Each card is fitted from a fixed set of starts that share one evaluation count.

.. list-table:: Starts of a card
   :header-rows: 1
   :widths: 30 70

   * - Start
     - Values
   * - Device
     - The start point above, from the device's own figures.
   * - Class card
     - The fitted class card of the class and corner, for a cell card only.
   * - Six drawn starts
     - Drawn inside the bounds from the fixed seed 1 of a 32-bit Mersenne Twister, uniform on the fitted scale, so log-uniform for every parameter but VTO and THETA.
       A parameter that the card keeps fixed keeps its start.

Every start runs a short fit of 120 evaluations.
The two with the least fit-set worst error go on from where they stopped to the full count of 1000 evaluations, which holds the evaluations of their short fit, and the better of the two on the fit set is the card.
A start whose currents are not finite at its first point is dropped, and a card none of whose starts gives finite currents is an error.
``cards.csv`` gives the number of starts and how many of them ended within 0.1 point of the kept card's fit-set worst error, counting each start at the end of its last fit.
Its evaluation count is the sum over all starts.

The card circuit sets ``.option itl1=100 itl2=50 gminsteps=10 srcsteps=10``, because with extreme level-3 values the default stepping of ngspice 45 can go on for minutes.
A trial card whose sweep does not converge within those counts gives no currents, and the fit rejects that step as it rejects any step whose residuals are not finite.
A slope that cannot be had on either side of a parameter is taken as zero, so that the step leaves the parameter where it is.
The number of rejected trials is a note of the card.
No time-out is used.

Each cell card of the main job also gets its model-form floor, a fit from the same starts and counts on the fit set and the check set together.
The floor is the worst error over every point of that fit in the error region.
It is never written and decides nothing, and it shows how much of a card's miss is the fitter and how much is the level-3 form.
The card bench fits no floor.

A cell card is written to the card library when its worst check-set error is below the card bound of ``doc/bounds.rst``, both as the fitter recorded it and as measured again.
After the workers, ``uvt-kitcheck cards check`` runs in a child process with a fresh ngspice session.
It loads each card file as written and measures it again at its check points, with the polarity that ``cards.csv`` records, against the kit currents that ``card_checks.csv`` holds.
It marks each cell card written or not and writes the card library ``cards/KIT.lib.spice`` of each kit.
Before it measures the first card, it checks that every card file is whole, as described under Damaged results and card files.

The card library of a kit holds one section for each corner at which the kit has cell cards, in the order of ``cards.csv``.
A section begins with ``.lib CORNER`` and ends with ``.endl CORNER``, and it holds the written cell cards of its corner one after another.
A card that is not written stays in ``cards/`` beside the library, and a comment line at the head of its corner's section names it with its error.
A deck loads the cards of one corner as it loads the kit's own model library, for example ``.lib /path/to/RUN/cards/sky130.lib.spice tt``.

Capacitance terms
~~~~~~~~~~~~~~~~~

The capacitance terms CGSO, CGDO, CGBO, CJ, MJ, PB, CJSW and MJSW of every card are fitted after its I-V terms and do not change them.
The kit figures come from the capacitance command script, a small-signal ac analysis at 1 MHz, run on a capacitance circuit of the card devices alone.
The gate or the drain is driven by an ac source of 1 V, and each capacitance is Im(I) / (2 pi f) of the source in series with the gate (Voffset) or the drain (Vsense), signed so that C_gg, C_gd and C_dd are positive for both polarities.
Every analysis of a card device runs at V_SB = 0, through the cache like every other analysis.
The drain-driven analyses hold the gate in accumulation, because a long device still carries an intrinsic C_gd at V_GS = 0.
For the same reason the template runs only on the card devices at the shortest length and on the cell sizes, and a class card takes its capacitance terms from those devices.

.. list-table:: Capacitance template
   :header-rows: 1
   :widths: 22 18 30 30

   * - Figure
     - Driven
     - V_GS
     - V_DS
   * - C_gg
     - gate
     - 0 and the card's V_GS values at V_SB = 0
     - 0 and the class's sweep end
   * - C_gd, the overlap in cut-off
     - drain
     - -1/3 of the sweep end
     - 0, 1/4, 1/2, 3/4 and 1 of the sweep end
   * - C_dd less C_gd, the drain junction
     - drain
     - -1/3 of the sweep end
     - as C_gd, so that V_DB is V_DS

The capacitance circuit is loaded after the kit circuit, with the kit's models, supply and bias sources, because every analysis of the kit circuit first sends the bias of all its instances.
It holds the card devices at the shortest length and the cell sizes with the kit's default junction, and two more instances for each cell size whose netlist gives its junction.
The junction areas and perimeters of a card are AD, AS, PD and PS as the cell netlist gives them, taken from the first transistor of that size in the order of the cells.
Where the netlist gives them, as ihp-sg13g2 does, one of the two instances has the netlist's values and the other both areas doubled, which separates the area from the perimeter.
Where the netlist gives none, as sky130 does, and for every class card, the figures are those of the instance with the kit's defaults.
The kit circuit itself is not changed, so the extraction results are the same with and without the capacitance template.
The values that the card instance takes are the ones that ngspice reports for the kit instance (``@...[ad]`` and so on), in m^2 and m.
The ``junction`` column of ``cards.csv`` names the source, ``kit default`` or ``netlist of cell NAME``.

The card side runs in a card circuit of its own with the same AD, AS, PD and PS.
ngspice's Meyer capacitances of a level-3 card are linear in the three overlaps, so CGSO, CGDO and CGBO are an exact linear least-squares fit of the relative errors of C_gg and C_gd, from one ac run of the card without overlaps and one with each overlap at 1e-10 F/m.
An overlap that would come out below 0 is held at 0.
CJ, MJ, PB, CJSW and MJSW are a Levenberg-Marquardt fit of ngspice's level-3 junction formula CJ AD (1 + V_DB / PB)^-MJ + CJSW PD (1 + V_DB / PB)^-MJSW to the kit's C_dd less C_gd, and one more ac run checks the formula against the fitted card to 0.1%.
A fit that stops at its iteration count, a kit figure that is not a positive number and a formula that ngspice does not follow are errors.
Where the card has no junction area and no perimeter, as sky130's cells have, CJ and CJSW are 0, and PB = 1 V and MJ = MJSW = 0.5 are written, which then act on nothing.
The kit's remaining junction at V_DB = 0, which the level-3 card cannot carry, is then named in the card's notes.
The notes of every card give its worst relative error of C_gg, C_gd and the junction against the kit.

``uvt-kitcheck deck --analysis capacitance`` writes the template of one device as a stand-alone deck, with V_GS in ten equal steps to the sweep end in place of the card's V_GS values, which need a run.

Temperatures
~~~~~~~~~~~~

Every corner is extracted at its Liberty temperature (nom_temperature) and again at 25 C, each with its own analyses and its own choice of I_D.
The values at 25 C separate the process split from the temperature shift.
At a corner whose Liberty temperature is 25 C the extraction runs once, and its rows are written under both roles.

Findings
~~~~~~~~

A finding marks a device whose values disagree by more than the design allows.
The run judges method disagreement, bin jump and corner ordering over the rows of each kit and writes them to ``findings.csv``.
The fourth device finding, the model-error term, is no row of that file, and the findings report shows it beside the measured two-current error.
Findings are judged only over a run in which no row failed.

Method disagreement has two rules, and both apply to every device of the run, the bin-edge probes included.
The two diode methods work on the same device between the same V_GS1 and V_GS2, so their V_T may differ by no more than 25 mV, the diode-method limit.
A device whose two-current V_T and linear-regression V_T differ by more than that gets a finding.
Maximum gm runs at the drain bias D, so its V_TH is first moved to the diode's mean V_DS, (V_GS1 + V_GS2)/2, by the device's own DIBL, as V_TH - DIBL ((V_GS1 + V_GS2)/2 - D) on magnitudes.
A device whose two-current V_T differs from the moved V_TH by more than the class's maximum_gm_limit_mv gets a finding.
The value of either rule is the two-current V_T less the other value, signed as the results report them, so the value of a p-channel device is negative when its two-current V_T is the larger in magnitude.

A bin jump is judged at every probed bin edge of a class, at each corner and role of the run.
The maximum-gm abs(V_TH) of the two probes on each side of the edge gives a line, and each line is extrapolated to the edge.
The edge gets a finding when the upper side's value and the lower side's value differ by 1 mV or more, the bin-jump limit.

Corner ordering is judged for each cell of the kit's ``[library]`` table, for each class that the cell uses and each geometry of the class that is not only a bin-edge probe.
The maximum-gm abs(V_TH) of the geometry at 25 C is ranked over the corners against the cell's mean delay in each corner's Liberty file, the mean of every cell_rise and cell_fall table entry of the cell's timing groups.
A faster corner, one with the lower mean delay, should have the lower abs(V_TH).
The design ranks by edge instead, cell_fall for the n-channel classes and cell_rise for the p-channel classes at each index point, and that ranking is not built yet; it stands in ``signoff/pending``.
A corner that is faster than another but has the higher abs(V_TH) is a reversal, and any reversal is a finding.
The values at the Liberty temperature are listed in the finding and not judged.
A kit without a ``[library]`` table, and a run that lacks a corner of the kit at either role, get no corner-ordering finding.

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

A card fit is kept in the same folder, as an entry with the title line ``uvt-kitcheck card fit entry`` and a format number of its own, so that a warm run serves every card from the folder and fits none again.
Its key is the SHA-256 of the pieces below in order, each hashed after its length as above.

.. list-table:: Pieces of a fit key
   :header-rows: 1
   :widths: 16 84

   * - Key
     - Pieces
   * - fit
     - The fit format number, the card-source hash, the ngspice version, the text of the card circuit with the start card, the texts of the card_output and card_capacitance command scripts and the Liberty supply. Then each fixed input of the fit under its name. These are the kit, corner, class, kind and temperature, and for each device its label, W, L, size scale, V_SB and V_TH values, V_GS values with their check-set flags, V_DS values, kit currents, junction source and kit capacitances with their junction terms. After them come the held-out geometry, the start card with its TOX, TNOM and capacitance terms, its notes, the given starts, the number of drawn starts and their seed, the short count, whether the fit takes every point, the class figures that set the start and the bounds, the fixed parameters, and the iteration and evaluation counts.

The card-source hash is the SHA-256 of the path and the SHA-256 of each file of ``src/card``, ``src/levenberg_marquardt.*``, ``decks/card_*.sp`` and ``decks/commands/card_*.cmd``.
The build takes it again whenever one of these files changes, so that a changed fitter or card circuit never returns a card of the old one.
A kit file that names another oxide-thickness parameter changes the TOX of the start card, and so the key, even where the card text rounds TOX to the same digits.

The payload of a fit entry is text.
Its first line is ``sources HASH``, with the card-source hash of the build that wrote the entry, and each further line holds one field of the fit result as its name, a space and its value.
A text value escapes the backslash, the tab and the newline, a list gives its count and then each item after a tab, and a number is written in the shortest form that reads back to the same double.
A warm run therefore writes the same card files and card tables, byte for byte, as the run that fitted the cards.
A fit that fails is never stored.

Besides the damage of any entry, a fit entry is damaged when its payload does not begin with the ``sources`` line, when its card-source hash is not the one that its key names, or when a field is missing, repeated, unknown or does not parse.
``cache check`` reads the fields of the fit entries of its own build only.
In an entry that another build wrote it checks that each line holds a name and a value, because the fields of that build may differ.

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
       ``--jobs N``, the most workers at once, by default the number of CPUs in the affinity mask of the process.
       ``--out DIR``, the run folder, by default ``runs/KIT-CORNER-COMMIT-NNN``.
       ``--ratio N``, the current ratio n from 1.5 to 100, by default 4. The bounds of ``doc/bounds.rst`` apply at 4. At 100 the lower current lies below threshold, and the two-current error of the sky130 cell devices exceeds the bounds.
       ``--cache DIR``, the cache folder, by default ``cache`` beside the executable.
       ``--no-cache``, no cache, so that every analysis runs and nothing is stored. It cannot be given with ``--cache``.
     - Extracts every device of the kit at the corners, one worker process per kit and corner, merges the results and the ladder, judges the findings, fits the class trends, fits the level-3 cards and prints the run folder's path on standard output. With ``--kit all`` it runs every kit of the kits folder.
   * - ``uvt-kitcheck extract``
     - The options of run.
     - Runs every stage of run up to the findings and fits no card. Its results, ladder, findings and trends files equal those of run with the same kit, corners and ratio, byte for byte.
   * - ``uvt-kitcheck fit``
     - ``--run DIR``, required, a run folder that extract made.
       ``--jobs N``, as for run.
       ``--cache DIR``, by default the cache folder that ``run.txt`` of the run folder names.
     - Fits the cards of each kit and corner of the run folder, one worker process per kit and corner, and merges them and measures them again in a fresh session as run does, as described under Job lists.
   * - ``uvt-kitcheck jobs``
     - ``--kit KIT``, required, and ``--corner C``, as for run.
       ``--out FOLDER``, the folder of the run folders, by default ``runs/KIT-jobs-COMMIT`` in the current folder, where KIT is ``all`` for ``--kit all``.
       ``--cache DIR``, the cache folder of every line, by default ``cache`` beside the executable.
       ``--ratio N``, as for run.
       ``--stage S``, ``extract`` or ``fit``, by default both.
     - Prints one command line for each kit, corner and stage, as described under Job lists.
   * - ``uvt-kitcheck report``
     - ``--run DIR``, required.
       ``--report R``, ``two_current``, ``methods``, ``findings``, ``cards`` or ``kits``, by default ``two_current``.
       ``--out FILE``, by default standard output.
       ``--merge DIR ...``, run folders that are merged into the ``--run`` folder before the report.
     - Writes a reStructuredText report of a run, as the table of reports gives. With ``--merge`` it first makes the run folder from the run folders of a job list, as described under Job lists.
   * - ``uvt-kitcheck deck``
     - ``--kit KIT``, ``--corner C``, ``--class X``, ``--geometry W/L`` and ``--analysis A``, all required. W/L is a geometry of the class in the size unit of the kit file, and A is diode_transfer, diode, diode_sweep, transfer_lin, transfer_dibl, body, output or capacitance.
       ``--temperature T``, the corner's Liberty temperature or 25, by default the Liberty temperature.
       ``--run DIR``, the run folder whose ``results.csv`` gives the measured bias, required for diode, diode_sweep and output.
       ``--out DIR``, the folder of the deck, by default ``KIT_CORNER_CLASS_WW_LL_A_TC`` in the current folder, for example ``sky130_tt_nfet_01v8_W1_L0.15_transfer_lin_25C``.
     - Writes the worker's analysis of one device as a stand-alone deck with its ``.spiceinit``, prints the path of the deck on standard output and the data files that it writes on standard error, as described under Stand-alone deck.
   * - ``uvt-kitcheck bench threshold``
     - ``--kit KIT``, by default sky130.
       ``--ratio N``, as for run.
     - Extracts the devices of one corner as a signoff bench and prints its figures.
   * - ``uvt-kitcheck bench card``
     - ``--kit KIT``, by default sky130.
     - Extracts the devices of one corner without the ladder, fits the class cards of the cells' classes and the cell cards, measures every card again in a fresh session and prints its figures.
   * - ``uvt-kitcheck cards check``
     - ``--run DIR``, required, a run folder or a bench worker folder.
     - Measures every card of ``cards.csv`` again from its file, sets each cell card written or not, and writes the card libraries. run starts it in a child process with the hidden option ``--parent``, as it starts a worker.
   * - ``uvt-kitcheck cache check``
     - ``--cache DIR``, by default ``cache`` beside the executable.
     - Reads every file of the cache folder, prints one line for each file that is not a whole entry and then the number of whole entries. It ends with status 2 when it lists any file.
   * - ``uvt-kitcheck worker``
     - ``--kit``, ``--corner``, ``--folder``, ``--ratio``, ``--cache``, ``--parent``, ``--no-cards``, ``--refit``
     - Internal. Started by run, extract and fit for one corner, and not listed in the help. Without ``--cache`` it uses no cache. With ``--parent PID`` it ends when process PID, its run, ends. With ``--no-cards``, which extract gives, it fits no card. With ``--refit FILE``, which fit gives, it compares its rows with those of FILE and writes no results.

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
     - Replaces ``decks/`` of the source tree as the folder of netlist templates, whose ``commands/`` folder holds the command scripts.
   * - HOME
     - Set by each worker to its own folder.

Job lists
~~~~~~~~~

A run can be split by kit, corner and stage over processes that share a cache folder and a file system, on one machine or on several.
``uvt-kitcheck jobs`` prints one command line for each kit, corner and stage, the extract lines of every kit and corner first and then the fit lines in the same order.
The order is fixed, so that line N can be job N of a batch array.
Each line calls the program that printed the list by its absolute path and works on its own run folder ``FOLDER/KIT-CORNER``.
Every extract line names the same cache folder, and each fit line takes the cache folder from ``run.txt`` of its run folder.

The fit line of a kit and corner must start after the extract line of that kit and corner has ended.
GNU parallel runs the lines one stage after the other, here two jobs at a time, and ``report --merge`` then merges the run folders.

.. code-block:: sh

   uvt-kitcheck jobs --kit sky130 --out jobs --stage extract | parallel --jobs 2
   uvt-kitcheck jobs --kit sky130 --out jobs --stage fit | parallel --jobs 2
   uvt-kitcheck report --merge jobs/* --run merged --report methods

fit refuses a folder without ``results.csv``, a folder that extract did not make and a folder that already holds ``cards.csv``.
Its workers run the extraction again without the V_ex2 ladder, served by the cache where the cache holds the analyses, to rebuild what the cards start from.
Each worker then compares its rows, as the merge of run would write them, with the rows of its kit and corner in the folder's ``results.csv``.
At the first difference it stops and names the line, the column and both values.
fit merges the cards only when every worker has ended with status 0, so that a failed fit leaves no ``cards.csv`` and can be run again.

``report --merge`` takes the worker folders that ``run.txt`` of each run folder lists.
It writes the ``--run`` folder by the same merge that run uses and then writes its report of that folder.
The worker folders are taken in the order of run, the kits by name and the corners of each kit in the order of its kit file.
The merged folder then holds the same results, ladder, findings, trends, cards and card_checks files, card files, card libraries and ``checksums.csv`` as run of the same kits, byte for byte, when that run takes the corners in the order of the kit file.
Its ``run.txt`` gives the commit of the merged run folders and their paths on the line ``merged from:``.

.. list-table:: Run folders that report --merge refuses
   :header-rows: 1
   :widths: 40 60

   * - Folders
     - Reason
   * - A folder without ``run.txt``
     - It is no run folder.
   * - A merged folder
     - It holds no worker folders.
   * - Two run folders of one kit and corner
     - The merge takes one run of each.
   * - One kit name read from two kit files
     - The two runs may have measured different devices.
   * - Run folders made at different commits or with different ratio n
     - Their figures are not comparable.
   * - Run folders of which some hold ``cards.csv`` and others do not
     - The merged folder would hold the cards of only some corners.
   * - A run folder whose worker folder holds no ``results.csv`` or ``ladder.csv``
     - The run of that kit and corner is not complete.
   * - A run folder without ``cards.csv`` whose worker folder holds one
     - The fit of that run folder did not end well and must be run again.

The merge refuses before it makes the ``--run`` folder, with status 2.

Run folder
~~~~~~~~~~

Without ``--out`` a run is written to ``runs/KIT-CORNER-COMMIT-NNN`` under the current folder.
KIT is the kit's name, or ``all`` for ``--kit all``.
CORNER is the corner when exactly one ``--corner`` is given and ``all`` otherwise.
COMMIT is the short commit of the source tree that the tool was built from, followed by ``+changes`` when tracked files differ from it, or ``nocommit`` when the source tree is no git work tree.
NNN is the first free counter from 001.
A folder given with ``--out`` that already holds a ``results.csv`` is refused, and so is a folder that another run holds locked.
The message names the folder and the process id that ``run.lock`` holds.
extract writes the files of run but ``cards.csv``, ``card_checks.csv`` and ``cards/``, which fit adds, and fit locks the folder as run does.
The folder of ``report --merge`` holds the files of run but the worker folders.

.. list-table:: Run folder
   :header-rows: 1
   :widths: 32 12 56

   * - Path
     - Written by
     - Holds
   * - ``run.lock``
     - run
     - The lock of the run folder, holding the process id of the run that holds or last held it.
   * - ``run.txt``
     - run
     - The lines ``command:``, ``commit:``, one ``kit file:`` for each kit, ``jobs:``, ``ratio n:`` and ``cache:``. The cache line gives the absolute path of the cache folder, or ``none`` with ``--no-cache``. extract adds the line ``stage: extract``, and fit appends ``fit command:``, ``fit commit:`` and ``fit cache:``. A folder of ``report --merge`` has ``merged from:`` in place of ``cache:``.
   * - ``results.csv``
     - run
     - The rows of every worker, merged in the order of the jobs.
   * - ``ladder.csv``
     - run
     - The ladder rungs of every worker, merged in the order of the jobs.
   * - ``findings.csv``
     - run
     - The findings of the run. It is written only when the run has rows and none of them failed.
   * - ``trends.csv``
     - run
     - The class trends of the run. It is written only when the run has rows and none of them failed.
   * - ``cards.csv``
     - run, cards check
     - One row for each card of the run, merged from the workers, with the error measured again and whether it is written.
   * - ``card_checks.csv``
     - run
     - The check points of every card with their kit and card currents.
   * - ``checksums.csv``
     - run, cards check
     - The record of each results file of the folder, as described below.
   * - ``cards/KIT.lib.spice``
     - cards check
     - The card library of the kit, one ``.lib`` section for each corner with its written cell cards.
   * - ``cards/KIT_CORNER_MODEL.lib``
     - worker, copied by run
     - Each card file as the fitter wrote it, class cards and cell cards alike.
   * - ``cards/check/``
     - cards check
     - The session folder of the measurement again, with its decks and log.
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
   * - ``KIT_CORNER/ngspice_fit.log``
     - worker of fit
     - The same for the worker of fit, which keeps the log of the extraction.
   * - ``KIT_CORNER/results.csv``
     - worker
     - The rows of this corner.
   * - ``KIT_CORNER/ladder.csv``
     - worker
     - The ladder rungs of this corner.
   * - ``KIT_CORNER/cards.csv``, ``KIT_CORNER/card_checks.csv``
     - worker
     - The cards of this corner and their check points, before run merges them.
   * - ``KIT_CORNER/checksums.csv``
     - worker
     - The record of each results file of this folder.

The results files are ``results.csv``, ``ladder.csv``, ``findings.csv``, ``trends.csv``, ``cards.csv`` and ``card_checks.csv``.
Whatever writes one of them, in a run folder, a worker folder, a bench worker folder or the ``batch`` folder of ``bench/per_deck_batch``, then records it in ``checksums.csv`` in the same folder.
The record has a header line and one line for each file, with the columns ``file``, ``rows`` and ``sha256``.
``rows`` counts the lines after the header, and ``sha256`` is the SHA-256 of the whole file in lower-case hexadecimal.
The record is rewritten whole and renamed into place after each file, so that it is never read half-written, and the results files themselves keep their columns.
Every command that reads a results file first compares it with its record.

Stand-alone deck
~~~~~~~~~~~~~~~~

``uvt-kitcheck deck`` writes the worker's own analysis of one device as a deck that ``ngspice -b deck.sp`` runs alone in its folder, so that a figure of a run can be simulated again by hand.
The deck holds the device as instance 1 of the kit circuit, with the same fixture template, instance line, supply and sweeps as the worker's circuit of the whole kit.
Its control block sends the command scripts of the analysis with the bias state that the worker sends and writes the vectors that the worker reads.
For a kit of one device the deck therefore sends the worker's commands byte for byte.

.. list-table:: Parts of the deck
   :header-rows: 1
   :widths: 22 78

   * - Part
     - Holds
   * - Title line
     - The kit, corner, class, geometry, analysis and temperature.
   * - Kit circuit
     - The worker's kit circuit with the one instance and without its ``.end`` line, its own title kept as a comment. It gives the corner's model lines, ``.option reltol=1e-7``, the sources and the fixture.
   * - ``.temp T``
     - The temperature of the analysis.
   * - ``.control`` block
     - ``set num_threads=1``, ``set wr_singlescale``, ``set wr_vecnames`` and ``set numdgt=15``, then for each analysis a comment naming it, its state commands, its analysis line and one ``wrdata`` line.

.. list-table:: Files of the deck folder
   :header-rows: 1
   :widths: 30 20 50

   * - File
     - Written by
     - Holds
   * - ``deck.sp``
     - deck
     - The deck.
   * - ``.spiceinit``
     - deck
     - The kit's spiceinit file with every variable expanded.
   * - ``A.data``
     - ngspice
     - The vectors of analysis A, when A is diode_transfer, diode_sweep, transfer_lin or output.
   * - ``diode_low_current.data``, ``diode_high_current.data``
     - ngspice
     - The operating points of diode at I_D and at n I_D.
   * - ``transfer_dibl_1.data`` to ``transfer_dibl_6.data``
     - ngspice
     - One file for each drain voltage of transfer_dibl, in rising order.
   * - ``body_1.data``, ``body_2.data``
     - ngspice
     - The body sweeps at 0.3 and 0.6 times the rated supply.

A data file begins with a line of names and holds one line for each point.
The first column is the scale of the analysis and the others are the vectors that the worker reads, in the order of the header.
They are ``supply``, ``gate1``, ``vsense1#branch`` and the class's vth vector for the gate sweeps and diode_sweep, ``supply``, ``gate1`` and the vth vector for diode, and ``drainbias`` and ``vsense1#branch`` for output.
The values have 16 significant digits.

The deck does not depend on the caller's environment.
The kit load expands the variables of the corner's model lines, and the writer refuses a ``.lib`` or ``.include`` line whose file is not an absolute path.
The writer copies the kit's spiceinit file with every variable expanded, taking the kit's environment ahead of the caller's, so that PDK is ihp-sg13g2 for the ihp-sg13g2 kit whatever the caller has set.
A reference in a set line to the variable that the line itself sets, such as ``$sourcepath`` in ``setcs sourcepath = ( $sourcepath ... )``, belongs to ngspice and stays.
Comment lines are copied as they are.
A variable that neither the kit nor the environment sets, an osdi file that is not an absolute path or does not exist, and a sourcepath folder that is not an absolute path each stop the writer with a message that names the file and line.
The deck therefore gives the same answer whatever PDK, PDK_ROOT or HOME the caller has (design review C12).

The deck runs at the corner's Liberty temperature, or at 25 C with ``--temperature 25``, the two temperatures of a worker.
The analyses diode_transfer, transfer_lin, transfer_dibl and body take their bias from the kit and corner alone.
diode needs the measured I_D and n I_D of the device, diode_sweep its V_GS1 and V_GS2, and output its V_GS2.
The command takes them from the row of ``results.csv`` in the ``--run`` folder that matches the kit, class, geometry, corner and temperature, and refuses a run without that row or with that row failed.
``results.csv`` gives seven significant digits where the worker sends ten, so these decks repeat the worker's analysis to the precision of that file.
card_output runs on the card circuit of a fitted card and has no stand-alone deck.
An unknown kit, corner, class or analysis, a geometry that the class does not list, a temperature other than the two of the corner and a missing ``--run`` each end the command with status 2.

Progress
~~~~~~~~

Progress goes to standard error, one line for each stage and worker.
Each line is written in one call, so that the lines of workers that share standard error do not run into each other.
The worker's lines give the seconds since the worker started.
P is the number of points of the diode_transfer sweep, and the gate sweeps and the output sweep have as many.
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
   * - ``KIT/CORNER: T s  transfer_dibl at TEMP C, V_DS D V, P points``
     - Before each transfer_dibl.
   * - ``KIT/CORNER: T s  body at TEMP C, V_SB B V, P points``
     - Before each body.
   * - ``KIT/CORNER: T s  output at TEMP C, V_GS2 of each device, P points``
     - Before each output.
   * - ``KIT/CORNER: T s  ladder V_ex2 E V at TEMP C, diode at I_D``, ``KIT/CORNER: T s  ladder V_ex2 E V at TEMP C, diode at n I_D``
     - Before each op of a ladder rung, with E the rung's V_ex2.
   * - ``KIT/CORNER: T s  ladder V_ex2 E V at TEMP C, diode_sweep, 20 points``
     - Before each diode_sweep of a ladder rung.
   * - ``KIT/CORNER: T s  wrote R rows, F failed``
     - When the worker has written its results.
   * - ``KIT/CORNER: T s  R rows, F failed, the same as in FILE``
     - When the worker of fit has compared its rows with the run folder's ``results.csv``.
   * - ``KIT/CORNER: T s  card output at TEMP C, V_SB B V, V_GS step J of K, P points``
     - Before each output sweep of the card grid.
   * - ``KIT/CORNER: T s  oxide thickness PARAMETER of CLASS: X nm on N card devices, M from the cache``
     - Once for each class with cards, after ``showmod`` has answered for every card device of the class. X is a range when the devices differ.
   * - ``KIT/CORNER: T s  class card of CLASS, N geometries, DEVICE held for the check set``, ``KIT/CORNER: T s  cell card MODEL of DEVICE, used by CELL``
     - Before each card fit.
   * - ``KIT/CORNER: T s  class card of CLASS, E evaluations, least fit-set worst so far X%``, and the same for a cell card
     - Every 250 evaluations of a card during its fit.
   * - ``KIT/CORNER: T s  class card of CLASS: check-set worst X%, median Y%, E evaluations``, and the same for a cell card
     - After each card fit. The line ends in ``, from the cache`` when the cache serves the card, and E is then the count of the fit that stored it.
   * - ``KIT/CORNER: T s  fitted A class cards and B cell cards; the card check decides which go into the card library``
     - When the worker has written its cards. The word is ``card`` when the count is 1.
   * - ``KIT/CORNER: T s  no cards fitted, because F rows failed``
     - When a device failed, so that no card is fitted.
   * - ``run NAME: measuring C cards again in a fresh session``, then ``card MODEL of KIT/CORNER: recorded X%, measured again Y%, RESULT``
     - After the workers, one line for each card, RESULT being ``written``, ``not written`` or ``class card, reported``.
   * - ``run NAME: W of C cell cards written to the card library (cards/KIT.lib.spice, ...)``, then ``run NAME: M cell cards not written, because the check-set error is at or above the specification's 5% bound; each stands in signoff/pending by name until it passes`` and ``run NAME: K class cards reported in cards.csv and never written to the card library``
     - After the card check. The first line ends with ``which holds no card`` when W is 0, and reads ``no cell card fitted, so the run writes no card library`` when the run has no cell card. The second line is left out when M is 0.
   * - ``KIT/CORNER: worker PID ended with status S``
     - When a worker ends.
   * - ``run NAME: stopped by SIGNAL, which ended worker PID of KIT/CORNER``, or ``run NAME: stopped by SIGNAL, with no worker running``
     - When the run has caught a signal and every child has ended, in place of the lines that follow. Each worker that the signal ended is named, and the card check as ``the card check``.
   * - ``worst V_T error in mV over the geometries of each class, with the W/L in um of that device``, a line that defines the error as V_T less the method's reference, a column heading, then one line for each class, corner and temperature with the worst error and its W/L for each of the three methods
     - After the workers, when the run has rows and none of them failed. A corner whose Liberty temperature is 25 C has one line, marked ``*``, because one run gives both of its temperatures. A footnote line says so.
   * - ``F method_disagreement findings``, then the same line for bin_jump and corner_ordering
     - After the worst errors, with F the number of findings of that name. The word is ``finding`` when F is 1.
   * - ``KIT/CORNER: no results; the deck and log are in FOLDER``
     - For a worker that wrote no results.
   * - ``run NAME: R rows, F failed, M of N workers without results: complete``
     - At the end. The last word is ``INCOMPLETE`` when the run exits 1.
   * - ``run NAME: merging W worker folders of R run folders, folder PATH``
     - When ``report --merge`` starts, in place of the lines of the workers.
   * - ``KIT/CORNER: no cards; the deck and log are in FOLDER``
     - For a worker of fit that ended with another status than 0.
   * - ``run NAME: C of N workers fitted cards: complete``
     - At the end of fit. The last word is ``INCOMPLETE`` when fit exits 1.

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
   * - ``[library]``
     - Optional table of the kit's standard cells, with the keys below.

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
   * - ``maximum_gm_limit_mv``
     - The limit in mV of the maximum-gm rule of method disagreement, which must be positive. Its value and reason for each class are given in ``doc/bounds.rst``.
   * - ``oxide_thickness``
     - Optional. The model parameter that ``showmod`` answers with the oxide thickness of an instance (``toxe`` on sky130, ``toxo`` on ihp-sg13g2). A class with it gets level-3 cards.
   * - ``bins``
     - Table ``{ file, subcircuit }`` naming the model file and the subcircuit whose model cards hold the bins. Every geometry must lie in a bin.
   * - ``model_range``
     - Table ``{ subcircuit, lmin, lmax, wmin, wmax, source }`` of an unbinned model, in the kit file's units, with the place where the kit states the range. Every geometry must have its length and its width per finger in the range. A class gives either ``bins`` or ``model_range``.
   * - ``lengths``
     - Table ``{ width, values }``, the length set at one width.
   * - ``widths``
     - Table ``{ length, values }``, the width set at one length, which must be the shortest of the length set.
   * - ``cells``
     - Optional array of ``[width, length]`` pairs, the geometries that the kit's standard cells use. Without it the class takes the geometries of its transistors in the ``[library]`` cells, with their finger counts.

A geometry that stands in more than one set is one instance, and the ``sets`` column of the results names every set that holds it.
A bin holds a geometry when lmin, lmax, wmin and wmax of its model card hold the size scaled by geometry_scale, ends included.
A model card with none of the four limits holds every size, and a card with only some of them is an error.

A class with ``bins`` also gets bin-edge probes, which form the set ``probe``.
The lengths are probed at the width of the length set, and the widths at the length of the width set.
Along the length, every lmin and lmax above 5 nm of a bin whose width limits hold the fixed width is an edge, and along the width so is every wmin and wmax above 5 nm of a bin whose length limits hold the fixed length.
An edge is probed by four devices, at 5 nm and 1 nm below it and 1 nm and 5 nm above it, each size rounded to the picometre.
An edge is probed only when all four sizes lie in a bin and neither probe below it shares its bin with a probe above it.
An edge with a bin on one side only, such as the end of the binned range, therefore gets no probe.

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
   * - ``{source}``
     - ``0`` for an n-channel class and ``supply`` for a p-channel class.
   * - ``{bulk}``
     - ``bulkn`` for an n-channel class and ``bulkp`` for a p-channel class.
   * - ``{width}``, ``{length}``
     - The size as the kit file gives it. The width is the total over the fingers.
   * - ``{fingers}``
     - The finger count, 1 unless a cell geometry read from the netlist gives ``ng``. Optional, but a class whose geometries have more than one finger must use it.

The instance line must use every placeholder of the table but ``{fingers}``, and vth must use ``{name}``.
The results name a device by its width and length, so one size with two finger counts is an error.
The vth vector is lower-cased before it is read.

``$VAR`` and ``${VAR}`` are replaced by the environment variable VAR in every path, in ``models`` and in the values of ``environment``.
A variable that is unset or empty is an error that names it.
``$KIT_DIR`` and ``${KIT_DIR}`` in ``models`` are replaced by the folder of the kit file.
A path that is relative after expansion is taken from the folder of the kit file.
The ``models`` text is placed in the circuit as it stands, so an include of a file beside the kit file uses ``$KIT_DIR``.

The optional ``[library]`` table names the kit's standard cells with the keys below.

.. list-table:: Library keys
   :header-rows: 1
   :widths: 20 80

   * - Key
     - Meaning
   * - ``netlist``
     - Path of the SPICE netlist of the cells. It must exist.
   * - ``cells``
     - Array of cell names, each given once.
   * - ``netlist_scale``
     - Optional. Kit-file units per unit of the sizes written in the netlist, 1 by default. The ihp-sg13g2 netlist writes sizes in metres with suffixes, so its kit file gives 1e6.

Each cell must be a ``.subckt`` of the netlist, matched without regard to case, defined once, closed by ``.ends`` and holding at least one transistor.
The netlist is read card by card, with ``+`` lines joined to the card before them and comment lines skipped.
Every card of a cell that begins with X or M is a transistor, and the model it names, its last word without ``=``, must be the subcircuit that the class's ``bins`` or ``model_range`` names.
The classes of a cell are those that its transistors use, each once, in the order of first use.
The cells serve the corner-ordering finding, which reads their delays from each corner's Liberty file.
A cell missing from a Liberty file, a cell without cell_rise or cell_fall values and a value that is not a number are errors that give the file and line.

Liberty files
~~~~~~~~~~~~~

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

Before it makes the run folder and starts the first worker, run reads every Liberty file that it needs from beginning to end, each file once.
It needs the file of each chosen corner of each kit, and every corner's file of a kit with library cells, because the corner-ordering finding reads the cells' delays at every corner of the kit.
The library group must come first and close at the end of the file, every group must be closed and no statement or string may be cut.
The same pass reads the cell_rise and cell_fall tables of the kit's cells, and the corner-ordering finding takes the cells' delays from it, so no file is read a second time.
A fault is an error that gives the file and line, and the run then leaves no run folder.
A file that ends inside a group gives its last line and every group still open, each with the line that opened it.
A file with one ``}`` too many gives the line where the library group closes and the line of what follows it.
The commands ``bench threshold`` and ``bench card`` read the Liberty file of their corner the same way before the extraction starts.

Results
~~~~~~~

``results.csv`` has one row for each device, corner and role, with a header line of the column names.
Voltages are signed as the device sees them, so V_GS, V_DS, vth, V_T and V_TH of a p-channel device are negative.
Currents, gm, the regression slope and excess voltages are magnitudes and keep the same sign for both polarities.
The trend slopes, lambda, theta and the model-error term keep the same sign for both polarities too.
Each error is the signed value less its signed reference, so a p-channel value whose magnitude is too large gives a negative error.
A row is ok only when all three methods, both trend terms and the model-error term worked.
A failed row leaves every column from ``n`` to ``model_error_mv`` empty, and a failed row that holds a value in any of them is an error when the file is read.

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
     - The geometry sets that hold the device, among ``length``, ``width``, ``cell`` and ``probe``, separated by spaces.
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
   * - ``dibl``
     - V/V
     - The device's DIBL, positive when abs(V_TH) falls as V_DS rises.
   * - ``dibl_se``
     - V/V
     - The standard error of dibl.
   * - ``dibl_id``
     - A
     - The constant current at which DIBL is read.
   * - ``dibl_vth``
     - V/V
     - The reference of dibl, from vth.
   * - ``body``
     - V/V
     - The device's body term, the slope of the maximum-gm abs(V_TH) against V_SB.
   * - ``body_se``
     - V/V
     - The standard error of body.
   * - ``body_vth``
     - V/V
     - The reference of body, from vth.
   * - ``lambda``
     - 1/V
     - lambda at V_DS = V_GS2.
   * - ``theta``
     - 1/V
     - theta of the fit.
   * - ``theta_vt``
     - V
     - V_T of the theta fit.
   * - ``theta_fit_error``
     -
     - The worst relative error of the theta fit's current over its points, as a fraction.
   * - ``model_error_mv``
     - mV
     - The model-error term, signed as error_mv is, so that the two compare directly.
   * - ``reason``
     -
     - Why a failed row failed, empty for a row that is ok.

Ladder file
~~~~~~~~~~~

``ladder.csv`` has one row for each device, corner, role and ladder rung, with a header line of the column names.
Its values are signed as in ``results.csv``.
A rung whose status is not ``run`` leaves every column from ``id1`` to ``lr_error_mv`` empty and gives a reason.
When the file is read, a status other than the three, such a rung without a reason and such a rung with a value in those columns are errors.

.. list-table:: Columns of ladder.csv
   :header-rows: 1
   :widths: 16 12 72

   * - Column
     - Unit
     - Meaning
   * - ``kit``, ``class``, ``polarity``, ``width``, ``length``, ``sets``, ``corner``, ``role``, ``temperature``
     -
     - The device and analysis, as in ``results.csv``.
   * - ``vex2_target``
     - V
     - The rung's V_ex2 target.
   * - ``status``
     -
     - ``run``, ``not_run`` or ``failed``.
   * - ``id1``, ``id2``, ``vgs2_target``, ``vgs1``, ``vgs2``, ``landing_mv``, ``vth1``, ``vth2``, ``vex1``, ``vex2``, ``vt``, ``vth_mean``, ``error_mv``
     - as in ``results.csv``
     - The two-current values of the rung.
   * - ``lr_vgs_low``, ``lr_vgs_high``, ``lr_vt``, ``lr_vth_low``, ``lr_vth_high``, ``lr_error_mv``
     - as in ``results.csv``
     - The linear-regression values of the rung.
   * - ``reason``
     -
     - Why the rung is ``not_run`` or ``failed``, empty for a rung that is ``run``.

Trends file
~~~~~~~~~~~

``trends.csv`` has a header line of the column names and one row for each class, corner, role and class trend, in the order dibl, width, rolloff and body.
Reading a row whose trend is not known is an error.

.. list-table:: Columns of trends.csv
   :header-rows: 1
   :widths: 16 12 72

   * - Column
     - Unit
     - Meaning
   * - ``kit``, ``class``, ``corner``, ``role``, ``temperature``
     -
     - The class and analysis, as in ``results.csv``.
   * - ``trend``
     -
     - ``dibl``, ``width``, ``rolloff`` or ``body``.
   * - ``devices``
     -
     - For dibl and body the device, as ``W=W L=L``. For width and rolloff the fixed size and the number of devices, as ``L=L, N widths`` or ``W=W, N lengths``.
   * - ``points``
     -
     - The number of points of the fit.
   * - ``slope``
     - unit
     - The slope.
   * - ``slope_se``
     - unit
     - Its standard error.
   * - ``reference_slope``
     - unit
     - The same slope of vth.
   * - ``unit``
     -
     - ``mV/V`` for dibl and body, ``mV um`` for width and rolloff.

Findings file
~~~~~~~~~~~~~

``findings.csv`` has a header line of the column names and one row for each finding, for each kit those of method disagreement first, then bin jump and corner ordering.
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
     - The device and analysis, as in ``results.csv``. A bin jump gives the edge as its length or width and the fixed size as the other. A corner ordering gives the corner ``all``, the role ``25C`` and 25 C.
   * - ``finding``
     -
     - ``method_disagreement``, ``bin_jump`` or ``corner_ordering``.
   * - ``detail``
     -
     - What the value compares, as the table of finding rows gives.
   * - ``value_mv``
     - mV
     - The value of the finding.
   * - ``limit_mv``
     - mV
     - The limit that the value's magnitude exceeds, or reaches for a bin jump.

.. list-table:: Finding rows
   :header-rows: 1
   :widths: 18 34 34 14

   * - Finding
     - Detail
     - Value
     - Limit
   * - ``method_disagreement``
     - ``two-current less linear regression``
     - The two-current V_T less the linear-regression V_T, signed as reported.
     - The diode-method limit.
   * - ``method_disagreement``
     - ``two-current less maximum gm moved by DIBL to the diode's mean V_DS``
     - The two-current V_T less the moved maximum-gm V_TH, signed as reported.
     - The class's maximum_gm_limit_mv.
   * - ``bin_jump``
     - ``length edge from LOWER to UPPER`` or ``width edge from LOWER to UPPER``, with the model names of the bins below and above the edge.
     - The upper side's abs(V_TH) at the edge less the lower side's.
     - The bin-jump limit.
   * - ``corner_ordering``
     - ``abs(V_TH) by maximum gm at 25 C LIST mV, at the Liberty temperature LIST mV, CELL mean delay LIST ps``, where each LIST gives every corner and its value to 0.1 in rising order, joined by ``<``.
     - The largest amount in mV by which the abs(V_TH) at 25 C of a faster corner exceeds that of a slower one.
     - 0

Card table
~~~~~~~~~~

``cards.csv`` has a header line and one row for each card, in the order the worker fitted them, class card first and its cell cards after it.
Errors are in percent of the kit current, and voltages are magnitudes.

.. list-table:: Columns of cards.csv
   :header-rows: 1
   :widths: 30 10 60

   * - Column
     - Unit
     - Meaning
   * - ``kit``, ``corner``, ``class``, ``temperature``
     -
     - The class and the corner, and the fit temperature in C.
   * - ``polarity``
     -
     - ``n`` or ``p``, the polarity of the class, with which cards check measures the card again.
   * - ``kind``, ``model``, ``file``
     -
     - ``class`` or ``cell``, the model name in the card and the card file in ``cards/``.
   * - ``width``, ``length``, ``devices``
     - kit units
     - The geometry of a cell card, and a description of the devices.
   * - ``fit_points``, ``check_points``
     -
     - The points of the fit set and of the check set in the error region.
   * - ``least_squares_worst_pct``, ``least_squares_median_pct``
     - %
     - The check-set error of the least-squares card.
   * - ``worst_pct``, ``median_pct``
     - %
     - The check-set error of the refined card, the card that is written.
   * - ``worst_gate_v``, ``worst_drain_v``, ``worst_body_v``, ``worst_device``, ``worst_kit_current``, ``worst_card_current``
     - V, A
     - The check point of the worst error and its two currents.
   * - ``iterations``, ``evaluations``, ``stopped_at_limit``, ``at_bound``, ``notes``
     -
     - The kept fit's iterations, the card evaluations of all starts, ``yes`` when a stage of the kept fit stopped at its count, the parameters left at a bound, and the notes of the start, the rejected trials and the capacitance terms.
   * - ``remeasured_worst_pct``
     - %
     - The worst check-set error measured again from the card file, empty until cards check has run.
   * - ``written``
     -
     - ``yes`` or ``no`` for a cell card, ``reported`` for a class card, and ``pending`` before cards check.
   * - ``starts``, ``starts_reached``
     -
     - The starts of the fit, and how many ended within 0.1 point of the kept card's fit-set worst error.
   * - ``floor_worst_pct``, ``floor_median_pct``
     - %
     - The model-form floor of a cell card over every point in the error region, empty for a class card and for the card bench.
   * - ``junction``
     -
     - Where the AD, AS, PD and PS of the capacitance terms come from.

``card_checks.csv`` holds one row for each check point of each card in the error region, with the kit, corner, model, temperature, width, length, the metres per kit unit, V_SB, V_GS, V_DS, the kit current and the card current.

Reports
~~~~~~~

``uvt-kitcheck report`` reads the files of a run folder and writes one report in reStructuredText.

.. list-table:: Reports
   :header-rows: 1
   :widths: 16 30 54

   * - Report
     - Reads
     - Gives
   * - ``two_current``
     - ``results.csv``, ``run.txt``
     - The worst two-current error of each class and corner and a table of every device.
   * - ``methods``
     - ``results.csv``, ``findings.csv``, ``run.txt``
     - The worst error of each method, the findings of the two diode methods and, for each class and corner, a table of every device by the three methods.
   * - ``cards``
     - ``cards.csv``, ``card_checks.csv``, the card files in ``cards/``, ``run.txt``
     - The cell cards and the class cards with their least-squares, refined, floor and measured-again errors, the starts that reached the kept card, the junction source and whether each cell card is written. Then a table of every card-file parameter with its unit for each kit and corner, a check-set error histogram for each class, the fits that stopped at their count or left a parameter at a bound, and the notes of each card.
   * - ``kits``
     - ``results.csv``, ``trends.csv``, ``cards.csv`` when the run has cards, ``run.txt``
     - The kits of the run side by side, for each class and corner at the Liberty temperature, at the widest device of the shortest length: V_T by each method with its error, the class DIBL and the worst cell-card error.
   * - ``findings``
     - ``results.csv``, ``findings.csv``, ``trends.csv``, ``ladder.csv``, ``run.txt``
     - The class trends, the bin-jump findings, the worst difference of each method-disagreement rule for each class, corner and temperature and its findings, the range of the model-error term beside the range of the measured two-current error with the median lambda and theta and the worst theta-fit error, the corner-ordering findings, and the V_ex2 ladder against the reference document's claims.

Every report follows the sign convention of ``results.csv`` and states it once, below its title.
Voltages are signed as the device sees them, so that p-channel V_GS, V_DS, V_SB, vth, V_T and V_TH are negative, and an error is the signed value less its signed reference.
The cards report applies the sign of each card's ``polarity`` column to the bias points of ``cards.csv``, which holds magnitudes.
Quantities taken on magnitudes, currents, excess voltages, trend slopes, lambda, theta and the model-error term, have the same sign for both polarities.
The findings report compares the model-error term with the measured error, so the term of a p-channel class predicts the negated error.
The corner ordering is defined on abs(V_TH) and says so.
The worst errors of every report are taken over the length, width and cell geometries, and the findings report leaves the bin-edge probes out of every table but the bin-jump table.
The measured trends, findings, model-error terms and ladder of the sky130 run stand in ``doc/results/sky130_findings.rst``.

The cards report reads each parameter from the card file itself and gives it as the file writes it, with its unit.
It fails, naming the card file and line, on a parameter that its unit table lacks, so that a parameter added to the card files cannot go unreported.
The histogram counts the check points of ``card_checks.csv`` by their relative current error, abs(I_card - I_kit)/I_kit, in the bins 0 to 1, 1 to 2, 2 to 5, 5 to 10, 10 to 20, 20 to 50, and 50% and over, with the class card and the cell cards of each corner apart.
A bin holds its lower edge, so an error of exactly 1% counts in the bin from 1% to 2%.
The report fails when ``card_checks.csv`` holds a card that ``cards.csv`` lacks, or a number of check points for a card other than its ``check_points``.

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
     - The worst abs(error_mv) of the two-current method over the length, width and cell geometries of the class at the corner's Liberty temperature.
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
     - The number of method-disagreement findings of both rules over every device at both temperatures.
   * - ``landing_mv``
     - mV
     - The largest abs(landing_mv) over every device at both temperatures.
   * - ``sweep_margin_v``
     - V
     - The least, over the classes, of the class's sweep end less SIGNOFF_VDD.

The nine CLASS figures are printed for each class of the kit in turn, and method_disagreements, landing_mv and sweep_margin_v follow once.
The bin-edge probes stay out of the CLASS figures because the class bounds are set over the kit file's own geometries, and the other figures take every device, the probes included.
The bench writes ``results.csv`` and ``ladder.csv`` in its worker folder, and no findings or trends file.

Bench card
~~~~~~~~~~

``uvt-kitcheck bench card`` reads the same variables as bench threshold and extracts the corner in the same way, without the V_ex2 ladder.
It then fits the class cards of the classes that the kit's cells use and the cell cards, measures every card again in a child process with a fresh session, and prints its figures.
A fit that cannot run fails the bench, and a bench that fits no cell card fails too.

.. list-table:: Figures of bench card
   :header-rows: 1
   :widths: 34 8 58

   * - Figure
     - Unit
     - Meaning
   * - ``MODEL_worst_pct``
     - %
     - The worst check-set error of each cell card, as the fitter recorded it.
   * - ``cards_measured_again``
     -
     - The number of card files measured again, class and cell cards.
   * - ``cell_cards_written``, ``cell_cards_not_written``
     -
     - The cell cards that meet the card bound and those that miss it.
   * - ``card_remeasure_difference_pp``
     - percentage points
     - The largest abs(measured again - recorded) of the worst check-set error over every kept card.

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
     - Done. Every device was extracted, or for cache check every file of the folder is a whole entry.
   * - 1
     - run, extract, report --merge
     - A worker ended with another status, a corner has no ``results.csv`` or no ``ladder.csv``, or a row failed. The run still merges and writes the results and the ladder that the workers wrote.
   * - 1
     - fit
     - A worker ended with another status, for example because its rows differ from those of the run folder, or the card check failed.
   * - 1
     - worker, bench threshold
     - The extraction failed for one or more devices. Each is listed on standard error with its class, geometry, role and reason, and the bench prints no figures.
   * - 2
     - all
     - Bad input, such as a command line that the parser refuses, an unknown kit or corner, a corner given twice, a missing file, a garbled kit file or Liberty file, a Liberty file cut short, a geometry outside every model bin, a library cell missing from the cell netlist or from a corner's Liberty file, a SIGNOFF variable that disagrees with the Liberty header, a run folder that already holds results or that another run holds locked, a run folder that fit or report --merge refuses, a damaged cache entry, a cache entry that cannot be written, a damaged results file or card file, or for cache check a file of the cache folder that is not a whole entry. The message names the cause.
   * - 2
     - worker, bench threshold
     - A simulation that failed for the whole circuit. The worker names the folder that holds the deck and log.
   * - 3
     - worker, bench threshold
     - ngspice made a controlled exit. The process ends so that a fresh process reloads the models.
   * - 128 + N
     - run, extract, fit, report --merge
     - The run caught signal N, one of SIGTERM, SIGINT and SIGHUP, and stopped after its workers and card check had ended. It writes no results file when the signal came before the workers had all ended.

The run reports a worker that a signal ended with the status 128 plus the signal number.
``report`` refuses, with status 2, a run whose ``results.csv`` has no row or a failed row, and a run without one of the files that its report reads.

Device failures
~~~~~~~~~~~~~~~

A device whose extraction fails gets a row with status ``failed`` and a reason, and the other devices of the circuit go on.
The reason begins with the stage that failed.
The reasons of the theta fit and the model-error term begin with ``model-error term at T C``.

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
   * - ``transfer_dibl at T C, V_DS D V: ...``
     - The V_GS of the constant current cannot be read from the sweep at that drain voltage. I_D lies above the constant current at the first point or below it at the last, I_D next to the crossing is not positive, a point is not finite, or vth does not fit the class's vth_sign.
   * - ``DIBL fit: ...``
     - The line of V_TH or of vth against V_DS cannot be fitted, for example because a value is not finite.
   * - ``body at T C, V_SB B V: ...``
     - The maximum-gm method fails on the body sweep, with a reason of transfer_lin.
   * - ``body fit: ...``
     - The line of V_TH or of vth against V_SB cannot be fitted, for example because a value is not finite.
   * - ``output at T C: V_DS ... lies outside the interior points of the output sweep ...``
     - V_GS2 lies beyond the second or the second-last point of the output sweep.
   * - ``output at T C: point K of the output sweep is not finite ...``, ``output at T C: I_D is ... at V_DS ... of the output sweep, not positive``
     - The output sweep is garbled at the point or at V_GS2.
   * - ``output at T C: g_ds ... gives I_D + g_ds V_DS = ...``
     - I_D + g_ds V_DS is not positive at V_GS2, so equation (5) gives no lambda.
   * - ``model-error term at T C: point K of the theta fit has ...``, ``model-error term at T C: V_GS of the theta fit does not rise ...``, ``model-error term at T C: lambda ... of the theta fit is not finite``
     - The diode_sweep points or lambda do not suit the theta fit.
   * - ``model-error term at T C: 1 - lambda V_GS is ...``
     - lambda V_GS reaches 1 at a point of the theta fit.
   * - ``model-error term at T C: no V_T from ... gives the theta fit a positive beta ...``
     - No trial V_T of the theta fit's start gives a positive beta and a positive 1 + theta (V_GS - V_T).
   * - ``model-error term at T C: the theta fit did not settle in ...``, ``model-error term at T C: the theta fit lost its sensitivity ...``, ``model-error term at T C: the N points from V_GS ... do not determine V_T, beta and theta apart``
     - The polish of the theta fit does not end, or its points cannot tell V_T, beta and theta apart.
   * - ``model-error term at T C: the theta fit gives beta ..., not positive``
     - The polished fit has a beta that is zero or negative.
   * - ``model-error term at T C: the model error term has ...``
     - lambda, theta or V_ex2 is not finite.

Damaged cache entries
~~~~~~~~~~~~~~~~~~~~~

An entry is damaged when it is truncated, when its payload fails the hash of its header, when its key line differs from its file name, when it has bytes past the payload size of its header, or when its header or payload does not parse.
An entry of another cache format number is refused too.
A key line that differs from the file name is reported as such, because a copied entry and a changed byte of the key line look the same.
A worker that reads a damaged entry stops with status 2, and the run ends incomplete.
The message names the entry and says what is wrong with it.
It says that deleting the entry makes the next run recompute it, and gives the ``uvt-kitcheck cache check`` command that lists every damaged entry of the folder.

``uvt-kitcheck cache check`` reads every file of the folder in the order of their names.
It prints one line for each file that is not a whole entry and then a summary line.
It ends with status 2 when it lists any file, and with status 0 otherwise.

.. list-table:: Lines of cache check
   :header-rows: 1
   :widths: 45 55

   * - Line
     - Printed for
   * - ``damaged entry FILE CAUSE``
     - A damaged entry, with the cause that a worker's message gives.
   * - ``unreadable entry FILE cannot be read: REASON``
     - An entry that the system refuses to read, such as a folder named like an entry, with the system's reason.
   * - ``temporary file FILE comes from process PID and is not renamed into place``
     - A ``KEY.entry.tmp.PID.COUNTER`` file. A worker stopped while it wrote leaves one behind, and a worker that is writing holds one for a moment.
   * - ``other file FILE ...``
     - Any other file or folder, including a file ending in ``.entry`` whose name is not a 64-character key. The workers never read it.
   * - ``FOLDER: N whole entries, ...``
     - The last line, with the number of whole entries and the number of files of each kind above.

A worker stopped by a signal removes the temporary file it is writing, so only SIGKILL or a crash leaves one behind.
A temporary file can be deleted once no run writes to the folder.

A worker that cannot write an entry stops with status 2, and the run ends incomplete.
The message names the entry, the step that failed and the system's reason, such as ``Permission denied`` for a read-only folder or ``No space left on device`` for a full one.
The steps are the open, write, flush and close of the temporary file and its rename into place.

Damaged results and card files
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A results file whose row count or SHA-256 differs from its record in ``checksums.csv`` is refused with status 2, and so is a results file without a record line, one in a folder without ``checksums.csv`` and one whose record has a garbled line.
The message names the file, and for a mismatch it gives the row count and SHA-256 found and recorded.
A file cut at a line end shows as fewer rows, and a changed value as another SHA-256.
A results file that is edited by hand must be recorded again before a command reads it, as ``tests/report/record_files.sh`` does for the tests.

``cards check`` reads every card file of ``cards.csv`` whole before it measures the first card.
A card file holds its comment lines, the ``.model`` line and then each parameter that the fitter writes, one a line in the written order from VTO to TNOM, and it ends after TNOM.
A card file that lacks a parameter, is cut inside a line or goes on after TNOM is refused with status 2, and so is a card file whose ``.model`` line is not of the polarity that ``cards.csv`` records.
The message names the file and line and the first parameter missing, the text that follows the card or the ``.model`` line.
The check comes first because a cut card file that ngspice still loads would be measured as it stands and read as a card that misses its bound.
The cards report checks each card file in the same way before it reads its parameters.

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
``signoff run signoff/sky130.toml`` and ``signoff run signoff/ihp-sg13g2.toml``, from the project's root, run the threshold bench and the card bench of their kit once for each corner and hold their figures to the ``[[spec]]`` rows of the file.
Each method has a V_T row for each class, and landing_mv and sweep_margin_v have one row each.
The row card_remeasure holds card_remeasure_difference_pp of the card bench to its bound, so that a card file written wrong fails it whether or not the card meets the card bound.
method_disagreements is printed and held to no row.
The last line that signoff prints is the verdict, and only SIGNOFF PASS is signed off.
The ``[[spec]]`` bounds are given and reasoned in ``doc/bounds.rst``.
The ``[[fault]]`` entries of ``signoff/sky130.toml`` apply the four planted faults of ``tests/faults/``, swapped_gate_voltages, ratio_for_root, p_channel_sign and dropped_vds_half, and run the golden-device test on each.
The parts that are not built yet stand in ``signoff/pending``, one row each.
CI runs ``.ci/run``, which builds, runs the unit tests and runs signoff on the sky130 and then the ihp-sg13g2 configuration, and fails when either fails or when an accuracy row stands in ``signoff/pending``.

Sources and tests
-----------------

The sources lie in one folder per stage of the data flow, and the tests of a stage lie in the folder of the same name under ``tests/``.
Each stage's driver lies in the folder of its stage, and ``src/run/`` only calls the drivers in order.
The folders stand in layers, each including only the folders below it in the table, apart from the files at the root of ``src/``, which every folder may include.
No stage folder includes a header of ``src/run/`` or ``src/report/``, and the test Layers.StagesIncludeNoRunOrReport fails when one does.

.. list-table:: Source folders
   :header-rows: 1

   * - Folder
     - Holds
   * - ``src/report/``
     - the reports of a run folder
   * - ``src/run/``
     - the worker of one kit and corner, the process pool, the merge of the workers' run folders, the fit of a run folder, the job list, the stand-alone deck writer, the benches, progress lines, the console summary and the commands that list kits and check the cache and the cards
   * - ``src/findings/``
     - the findings rules
   * - ``src/card/``
     - the level-3 card, its circuit, the check set, the card stage and the card library
   * - ``src/trend/``
     - the DIBL, body and output analyses of each device, the model-error term, the DIBL, width, roll-off and body fits and the class trends
   * - ``src/extract/``
     - the two-current, linear-regression and maximum-gm methods, the extraction stage and its analyses, the V_ex2 ladder and the results and ladder files
   * - ``src/spice/``
     - the libngspice session, the netlist templates and command scripts, the kit circuit, the cached analyses and the result cache
   * - ``src/kit/``
     - the kit file, the model-bin reader and the Liberty reader
   * - ``src/``
     - the command line, the error types, the tolerances, SHA-256, the text helpers, CSV files and their record, the signal handling and the Levenberg-Marquardt solver

The unit tests use GoogleTest and run under ctest, one ctest test for each GoogleTest case.
Every test program is linked with ``tests/test_main.cpp``, which makes the program fail when any of its tests is disabled or skipped or when no test matches its filter, because ctest counts a skipped or disabled test as passed.
A test that needs the installed kit fails and names the missing path when the kit is not there.
The README's test command passes ``--no-tests=error``, so that a build without tests fails as well.
