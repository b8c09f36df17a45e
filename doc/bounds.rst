Bounds of the sky130 sign-off
=============================

The [[spec]] rows of ``signoff/sky130.toml`` hold the figures that ``uvt-kitcheck bench threshold`` prints at each corner. Each V_T bound is an accuracy gate on the worst abs(V_T - V_THav) of the two-current method over the geometries of one class, at the corner's Liberty temperature and at 25 C. The bounds were set from the run sky130-all-3229206c62-001, made by ``build/uvt-kitcheck run --kit sky130`` at commit 3229206c62, and are not widened afterwards. The signoff bench at the same code gave the same three worst values to 0.01 mV.

Each V_T bound is the measured worst plus 5 mV, rounded up to a multiple of 5 mV. The bench loads the models through the signoff header, a list of ``.include`` lines, while the run uses the kit's ``.lib`` section, so the 5 mV allows for a change in ngspice's convergence path between the two. A change of method moves the figures by far more, as finding R12 of doc/design_review.rst shows for p = n in place of sqrt(n).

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
   * - landing
     - 0.018 mV
     - ff
     - 5 mV, the landing limit of the op at n I_D
   * - sweep_margin
     - 0 V
     - tt
     - at least 0 V

Reason for the V_T bounds
-------------------------

These figures are the stated error of the two-current method against ngspice's vth on this kit, and the bounds hold that error where it was measured. They do not claim that the method meets the few millivolts that An Accurate and Matching-Free Threshold Voltage Extraction Scheme for MOS Transistors reports in its Model Error Consideration, which was shown with level-2 models on devices of 4 um and 40 um length.

The method assumes the square law of that document's equations (1) and (2). The diode-connected device runs at V_DS = V_GS, about 1 V at V_ex2 = 0.3 V, and at the minimum length of 0.15 um the current departs from the square law. The error falls with length in the run. For nfet_01v8 at tt and W = 4 um it is -77.6 mV at L = 0.15 um, -9.96 mV at L = 1.5 um and -4.3 mV at L = 3 um. At L = 15 um the three classes still differ from vth by -6.3 mV (nfet_01v8), -22.4 mV (nfet_01v8_lvt) and +33.6 mV (pfet_01v8_hvt) at tt, so part of the error is the distance between the models' vth and the threshold that the square law extrapolates from their currents. The model-error term 1/4 (lambda - theta) V_ex2^2 of that document's equation (6), which would separate the two parts, is not built yet and stands in ``signoff/pending``.

The landing row holds the 5 mV limit of the op at n I_D. The sweep_margin row holds the end of the diode_transfer sweep at or above the corner's supply, so that the sweep covers the corner's operating range.
