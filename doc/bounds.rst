Bounds of the sign-off
======================

sky130
------

The [[spec]] rows of ``signoff/sky130.toml`` hold the figures that ``uvt-kitcheck bench threshold`` prints at each corner.
Each V_T bound is an accuracy gate on the worst abs(V_T - reference) of one method over the geometries of one class, at the corner's Liberty temperature and at 25 C.
The bounds of both kits were set at the default current ratio n = 4 and apply at that ratio.
The reference is V_THav, the mean of vth at V_GS1 and V_GS2, for the two-current method, the mean of vth at the lowest and the highest of the 20 points for linear regression, and vth at the V_GS of the largest gm for maximum gm.
Bounds are not widened after they are set.

The V_T figures are taken over the length, width and cell geometries of the kit file, the population over which the bounds were set.
The bin-edge probes that the kit reader adds at the model-bin edges are left out of them, and their errors are listed in the run's results.csv, where their set is ``probe``.
In run sky130-all-8f64fadf8e-001 two probes exceed a bound.
pfet_01v8_hvt at W/L 4/0.179 um and 4/0.175 um, in the bin below the length edge at 0.18 um, give a two-current error up to 95.79 mV and a linear-regression error up to 92.55 mV at ss and 100 C, above the two bounds of that class.
No other probe exceeds the bound of its class and method.

The two pfet_01v8_hvt bounds are unmet inside the class.
Run sky130-all-a47ac62a4c-001 (``build/uvt-kitcheck run --kit sky130`` at commit a47ac62a4c, a build that is not on main) added devices 1 nm inside the corners of the model bins and measured the errors below, each above the bound of its method.
The errors at 5.001/0.179 um are the worst of the class in that run for both methods.
These sizes are neither in the kit file nor among the probes, so they are not in the sign-off population and no sign-off row fails on them.

.. list-table::
   :header-rows: 1

   * - W/L
     - Corner
     - Method
     - Error
   * - 5.001/0.179 um
     - ss at 100 C
     - two-current
     - 135.11 mV
   * - 5.001/0.179 um
     - ss at 100 C
     - linear regression
     - 132.33 mV
   * - 4.999/0.181 um
     - ff at 25 C
     - two-current
     - 86.65 mV

Each V_T bound is the measured worst plus 5 mV, rounded up to a multiple of 5 mV.
The bench loads the models through the signoff header, a list of ``.include`` lines, while the run uses the kit's ``.lib`` section, so the 5 mV allows for a change in ngspice's convergence path between the two.
The bench gave the same worst values as the runs below to 0.01 mV.
A change of method moves the figures by far more, as finding R12 of doc/design_review.rst shows for p = n in place of sqrt(n).

The two-current bounds were set from the run sky130-all-3229206c62-001 (``build/uvt-kitcheck run --kit sky130`` at commit 3229206c62).
The linear-regression and maximum-gm bounds were set from the run sky130-all-9f2d4e6a57-001, made by the same command at commit 9f2d4e6a57 from a fresh clone with an empty cache.
That run added ``.option reltol=1e-7`` to the kit circuit and the fixture's drive and drain switches, and it moved no two-current V_T of any device by more than 1 uV.

.. list-table::
   :header-rows: 1

   * - Row
     - Measured worst
     - Where
     - Bound
   * - nfet_01v8_vt_error
     - 144.64 mV
     - W/L 6/0.15 um, ff at -40 C
     - 150 mV
   * - nfet_01v8_lvt_vt_error
     - 58.73 mV
     - W/L 1/0.15 um, ff at -40 C
     - 65 mV
   * - pfet_01v8_hvt_vt_error
     - 79.18 mV
     - W/L 4/0.15 um, ss at 100 C
     - 85 mV
   * - nfet_01v8_lr_vt_error
     - 150.50 mV
     - W/L 6/0.15 um, ff at -40 C
     - 160 mV
   * - nfet_01v8_lvt_lr_vt_error
     - 61.82 mV
     - W/L 1/0.15 um, ff at -40 C
     - 70 mV
   * - pfet_01v8_hvt_lr_vt_error
     - 75.97 mV
     - W/L 4/0.15 um, ss at 100 C
     - 85 mV
   * - nfet_01v8_gm_vt_error
     - 43.52 mV
     - W/L 4/3 um, ss at 100 C
     - 50 mV
   * - nfet_01v8_lvt_gm_vt_error
     - 70.89 mV
     - W/L 10/0.15 um, ss at 100 C
     - 80 mV
   * - pfet_01v8_hvt_gm_vt_error
     - 28.43 mV
     - W/L 0.5/0.15 um, ff at 25 C
     - 35 mV
   * - landing
     - 0.018 mV
     - ff
     - the landing limit
   * - sweep_margin
     - 0 V
     - tt
     - at least 0 V

Reason for the two-current and linear-regression bounds
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These figures are the stated error of the two diode methods against ngspice's vth on this kit, and the bounds hold that error where it was measured.
They do not claim that the methods meet the few millivolts that An Accurate and Matching-Free Threshold Voltage Extraction Scheme for MOS Transistors reports in its Model Error Consideration and Table 2, which were shown with level-2 models on devices of 4 um and 40 um length.

Both methods assume the square law of that document's equations (1) and (2), and both work on the same diode-connected device between V_GS1 and V_GS2.
The device runs at V_DS = V_GS, about 1 V at the V_ex2 target, and at the minimum length of 0.15 um the current departs from the square law.
The error falls with length in the run.
For nfet_01v8 at tt and W = 4 um it is -77.6 mV (two-current) and -78.5 mV (linear regression) at L = 0.15 um, -10.0 and -9.2 mV at L = 1.5 um, and -4.3 and -3.6 mV at L = 3 um.
At L = 15 um the two-current error of the three classes is still -6.3 mV (nfet_01v8), -22.4 mV (nfet_01v8_lvt) and +33.6 mV (pfet_01v8_hvt) at tt, so part of the error is the distance between the models' vth and the threshold that the square law extrapolates from their currents.
The two methods differ by at most 7.5 mV on any device of the run (nfet_01v8 W/L 10/0.15 um, ff at -40 C), so no method-disagreement finding was written.
The model-error term 1/4 (lambda - theta) V_ex2^2 of that document's equation (6) is measured on every device and set beside the measured error in doc/results/sky130_findings.rst.
On the sky130 devices it does not account for the error, as that table shows.

Reason for the maximum-gm bounds
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The maximum-gm V_TH is the linear-extrapolation threshold of The parameters mismatch model of threshold voltage for the narrow and short channel MOSFET, Threshold Voltage Measurements, at V_DS = 100 mV.
Its reference is vth at the V_GS of the largest gm, where BSIM4 evaluates vth at the same V_DS, so DIBL does not enter the difference.
The difference is the distance between the tangent construction and the model's own threshold, which depends on mobility degradation and on temperature.
At tt the nfet_01v8 difference is -6.9 mV at W/L 4/0.15 um and +19.5 mV at 4/3 um, and at ss (100 C) the same long device gives +43.5 mV.
nfet_01v8_lvt gives its largest difference, +70.9 mV, at W/L 10/0.15 um at ss.
The bounds state this difference per class and do not claim that the tangent construction reproduces vth.

Limits of the maximum-gm method-disagreement rule
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The maximum-gm rule of finding R10 compares the two-current V_T with the maximum-gm V_TH moved to the diode's mean V_DS by the device's own DIBL.
Its limit is the class key maximum_gm_limit_mv of the kit file.
Each limit is the worst difference over the length, width and cell geometries of the class at tt and 25 C in run sky130-all-8f64fadf8e-001, rounded up to a multiple of 5 mV.
tt at 25 C is the condition of the reference documents, so a device or corner that departs from the tt spread of its class is a finding.

.. list-table::
   :header-rows: 1

   * - Class
     - Worst at tt and 25 C
     - Where
     - Limit
   * - nfet_01v8
     - -39.21 mV
     - W/L 6/0.15 um
     - 40 mV
   * - nfet_01v8_lvt
     - -29.58 mV
     - W/L 4/15 um
     - 30 mV
   * - pfet_01v8_hvt
     - +37.17 mV
     - W/L 4/15 um
     - 40 mV

Other rows
~~~~~~~~~~

The landing row holds the op at n I_D to the landing limit, which the manual doc/uvt-kitcheck.rst gives under Two-current extraction.
The sweep_margin row holds the end of the diode_transfer sweep at or above the corner's supply, so that the sweep covers the corner's operating range.

ihp-sg13g2
----------

The [[spec]] rows of ``signoff/ihp-sg13g2.toml`` hold the same figures of ``uvt-kitcheck bench threshold --kit ihp-sg13g2`` at its tt, ff and ss corners, with the same references and the same rule as sky130.
Each bound follows the sky130 rule from the measured worst of run ihp-sg13g2-all-ea3a107c9b-001 (``build/uvt-kitcheck run --kit ihp-sg13g2`` on a fresh clone of commit ea3a107c9b with an empty cache).
The kit has no bin-edge probes, because its PSP models are not binned, so the figures take every geometry of the kit file and of the cells.
The signoff bench loaded the models through the signoff header and gave the same worst values to 0.001 mV, in a run of the configuration with its bounds not yet set.

.. list-table::
   :header-rows: 1

   * - Row
     - Measured worst
     - Where
     - Bound
   * - sg13_lv_nmos_vt_error
     - 51.37 mV
     - W/L 2/0.13 um, ss at 125 C
     - 60 mV
   * - sg13_lv_pmos_vt_error
     - 45.93 mV
     - W/L 5/2 um, ss at 125 C
     - 55 mV
   * - sg13_hv_nmos_vt_error
     - 67.90 mV
     - W/L 5/10 um, ss at 125 C
     - 75 mV
   * - sg13_hv_pmos_vt_error
     - 113.47 mV
     - W/L 5/2 um, ss at 125 C
     - 120 mV
   * - sg13_lv_nmos_lr_vt_error
     - 48.67 mV
     - W/L 2/0.13 um, ss at 125 C
     - 55 mV
   * - sg13_lv_pmos_lr_vt_error
     - 43.60 mV
     - W/L 5/2 um, ss at 125 C
     - 50 mV
   * - sg13_hv_nmos_lr_vt_error
     - 64.70 mV
     - W/L 5/10 um, ss at 125 C
     - 70 mV
   * - sg13_hv_pmos_lr_vt_error
     - 110.40 mV
     - W/L 5/2 um, ss at 125 C
     - 120 mV
   * - sg13_lv_nmos_gm_vt_error
     - 123.04 mV
     - W/L 0.3/0.13 um, ff at -40 C
     - 130 mV
   * - sg13_lv_pmos_gm_vt_error
     - 61.77 mV
     - W/L 0.3/0.13 um, ff at -40 C
     - 70 mV
   * - sg13_hv_nmos_gm_vt_error
     - 200.43 mV
     - W/L 5/10 um, ff at -40 C
     - 210 mV
   * - sg13_hv_pmos_gm_vt_error
     - 71.64 mV
     - W/L 0.3/0.4 um, ff at -40 C
     - 80 mV

Every worst of the two diode methods lies at ss and 125 C, the hottest corner, and every maximum-gm worst at ff and -40 C, the coldest.
The worst figures of the two diode methods differ by less than 4 mV on every class.
The maximum-gm error of sg13_hv_nmos is the largest of either kit.
On that long device the maximum-gm V_TH lies about 200 mV from the PSP vth at -40 C, a difference between the tangent construction and the model's own threshold that the bound states and does not explain.

The limits of the maximum-gm method-disagreement rule follow the sky130 rule, from the worst difference over the geometries of the class at tt and 25 C in the same run.

.. list-table::
   :header-rows: 1

   * - Class
     - Worst at tt and 25 C
     - Where
     - Limit
   * - sg13_lv_nmos
     - -91.93 mV
     - W/L 0.3/0.13 um
     - 95 mV
   * - sg13_lv_pmos
     - +47.29 mV
     - W/L 0.3/0.13 um
     - 50 mV
   * - sg13_hv_nmos
     - -157.89 mV
     - W/L 5/10 um
     - 160 mV
   * - sg13_hv_pmos
     - +96.05 mV
     - W/L 0.3/0.4 um
     - 100 mV

Card bounds
-----------

The cell-card bound of 5% worst check-set current error is the specification's, and decides which cell cards are written to the card library.
It is product code (card_written in src/card/cards.cpp) and no [[spec]] row, because a row over the written cards could not fail.
The row card_remeasure of each configuration holds the card bench's card_remeasure_difference_pp to 0.1 percentage point, as the specification gives it.
It judges every kept card of the corner, written or not, so it always has cards to judge.
