Design review
=============

These tables follow the findings of the design review of the architecture into the releases built so far, which build the three threshold methods, the result cache, the trends, the device findings and the level-3 cards on sky130 and ihp-sg13g2.
The first table holds the findings R1 to R12 of the review of the first plan.
The sections below hold the cases S1 to S4 of the second review, the findings C1 to C4 of the review of the card and second-kit work, and the findings C5 to C12 of the review of the card redesign, the third kit and playback.
Each row of an R or C table gives the failing case with the figures of the reviewers' own ngspice 45 runs (tt and 25 C unless stated), the severity, the fix or the reason there is none, and the test or signoff row that covers it.
A part that is not built yet says so, names the step that will build it, and names its row in signoff/pending where it has one.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - On sky130 nfet_01v8 W=0.65 L=0.15 the maximum-gm V_TH is 762 mV at ff (-40 C), 736 mV at tt (25 C) and 706 mV at ss (100 C), the reverse of the shipped delay order ff < tt < ss.
       At 25 C the same device gives 713, 736 and 761 mV in the expected order.
       Temperature moves V_TH by about 1 mV/K, more than the process split, so the corner-ordering rule fired on every class and buried a real case (ASAP7 pmos_rvt at 25 C, 329.9, 322.8 and 318.2 mV at ff, tt and ss).
     - high
     - Built.
       Every corner runs at its Liberty temperature and again at 25 C (corner_temperatures in src/run/worker.cpp), and results.csv marks the rows with the roles liberty and 25C.
       The corner-ordering finding (corner_ordering_findings in src/findings/findings.cpp) ranks the maximum-gm abs(V_TH) of each geometry at 25 C against the mean shipped Liberty delay of each kit cell that uses the class, and prints the Liberty-temperature values beside them.
       The cells and their classes are read from the kit's cell netlist, and the delay is the mean of every cell_rise and cell_fall entry of the cell (read_liberty_file in src/kit/liberty.cpp).
       In run sky130-all-8f64fadf8e-001 both sky130 cells order ff < tt < ss, and no geometry of nfet_01v8 or pfet_01v8_hvt orders its 25 C abs(V_TH) otherwise, so the run has no corner-ordering finding.
     - Ascending.*, OrderingReversal.* and CornerOrderingFindings.*, and the corner-ordering part of doc/results/sky130_findings.rst.
   * - R2
     - A level-3 card with GAMMA and PHI but no NSUB gives 6.298 uA at both XJ = 0.05 um and XJ = 0.5 um (W/L 1/0.5 um, V_GS 1 V, V_DS 0.1 V, V_BS -0.5 V).
       With NSUB = 5e17 it gives 7.18 and 7.98 uA.
       KAPPA had no effect either, so the golden-card test could not recover XJ.
     - high
     - Built.
       Every card carries NSUB = (GAMMA Cox)^2 / (2 q eps_si) in cm^-3 with Cox from the kit's TOX, and states that PHI follows from NSUB (card_text in src/card/level3.cpp).
       The golden card of tests/cases/golden_card carries NSUB.
     - CardCircuit.JunctionDepthMovesTheCurrent, CardCircuit.SaturationFieldFactorMovesTheCurrent and GoldenCard.RecoversTheSpecificationParametersFromTwentyPercentAway, which recovers XJ with the other five parameters of the specification.
   * - R3
     - On sky130 nfet_01v8 W=0.42 at the L edge 0.18 um, probes at 0.179 and 0.181 um differ by 2.78 mV, but each side extrapolated from a second probe gives a step of 0.06 mV.
       A probe at 0.149 um, below the lowest lmin of 0.15 um, has no bin.
       ngspice then stops with "could not find a valid modelname", and the whole kit circuit of that corner is lost.
     - high
     - Built.
       Every geometry of the kit file is checked against the model bins when the file is read (find_bin and read_model_bins in src/kit/kit.cpp), and a geometry that no bin covers is an error that names it.
       The kit reader adds probe geometries at every edge that has a bin on both sides, along the width of the length set and along the length of the width set, two inside each neighbouring bin at 1 nm and 5 nm from the edge.
       Each side's maximum-gm V_TH is extrapolated to the edge, and a step that reaches the bin-jump limit of doc/uvt-kitcheck.rst is a finding (bin_jump_findings in src/findings/findings.cpp).
       Edges along other widths, such as the W=0.42 um line of the failing case, are not probed.
       In run sky130-all-8f64fadf8e-001 no edge reaches the limit at tt, and the ff and ss corners give 43 findings of up to 12.2 mV (nfet_01v8 at the W edge 0.55 um, ff at -40 C).
     - LoadKit.ProbesSky130BinEdges, LoadKit.ProbesEdgeBetweenTwoBins, LoadKit.LeavesOneSidedEdgesUnprobed, LoadKit.LeavesGapBetweenBinsUnprobed, BinJump.*, EdgeThreshold.*, BinJumpFindings.*, LoadKit.RefusesGeometryOutsideEveryBin, LoadKit.RefusesGeometryOneNanometrePastEdge, FindBin.* and ReadModelBins.*.
   * - R4
     - The ASAP7 line "M0 ... nmos_rvt L=2e-08 W=8.1e-08 nfin=3" with bsimcmg.osdi gives "incorrect model type", and renamed to N0 it gives "unknown parameter (w)".
       Only an N line with L and nfin runs, so the kit-model reference of INVx1_ASAP7_75t_R and NAND2xp33_ASAP7_75t_SL never ran.
       Rewritten, INVx1_ASAP7_75t_R at TT matched its Liberty tables with a median error of 2.2%.
     - high
     - Not built (asap7 kit).
       The plan rewrites every ASAP7 netlist that runs on the kit models to N instances without W.
     - Pending row uvt-kitcheck:kit:asap7.
   * - R5
     - On sky130 nfet_01v8 W=0.65 L=0.15 the current read at V_TH + 0.3 V from the 100 mV transfer sweep is 21.2 uA, while the diode needs 51.0 uA to sit there.
       Fed 21.2 uA it settles at V_ex2 = 166 mV.
       V_ex was measured from the maximum-gm V_TH, which on ASAP7 nmos_slvt sits 80 mV below the SPICE vth that the reference document uses.
       The 0.6 V ladder rung needs V_GS2 of 0.75 to 0.88 V on ASAP7 against a 0.70 V supply, and the hv classes were swept only to the 1.08 V core supply although their gm peaks at 1.085 to 1.12 V.
     - high
     - Built for the two-current method.
       The diode_transfer sweep chooses I_D by interpolating log I_D so that V_ex2 = V_GS2 - vth meets the V_ex2 target with ngspice's vth, and the op at n I_D must land within the landing limit of the target V_GS2 (src/extract/two_current.cpp).
       The manual, doc/uvt-kitcheck.rst, gives the target and the limit under Two-current extraction.
       Each class is swept to the larger of its rated supply and the corner's Liberty supply (sweep_end in src/spice/kit_circuit.cpp).
       The V_ex2 ladder (run_ladder in src/extract/ladder.cpp) repeats the two-current method and linear regression at V_ex2 from 0.1 V to 0.6 V, each rung with the same landing limit.
       A rung whose V_GS2 would pass the class's rated supply is written as not_run with its reason.
       In run sky130-all-8f64fadf8e-001 every rung of every sky130 device ran.
     - GoldenDevices.SecondBiasLandsWithinFiveMillivolts, ChooseBias.InterpolatesOffGridInLastInterval, Landing.LandedHoldsFiveMillivoltsEitherSide, Landing.TwoCurrentHoldsFiveMillivoltsEitherSide, LadderFile.*, the signoff rows landing and sweep_margin, and the ladder tables of doc/results/sky130_findings.rst.
   * - R6
     - libngspice reads .spiceinit only in ngSpice_Init, from the working folder or else from HOME.
       Initialised elsewhere, an ASAP7 deck with its .spiceinit beside it fails with "Error on line 5" because bsimcmg is not loaded, and a developer's own .spiceinit can be read instead.
       Signoff starts its benches in the project root, so every SG13G2 and ASAP7 bench would fail.
       After a fatal error libngspice still runs the next op on the previous circuit, and ngSpice_Command returns 0.
     - high
     - Built.
       The worker copies the kit's .spiceinit into its run folder, changes into it, and sets HOME to it and the kit's environment before ngSpice_Init (prepare_folder in src/run/worker.cpp, src/spice/session.cpp).
       kits/ihp-sg13g2.toml sets PDK=ihp-sg13g2, because the kit's .spiceinit loads its OSDI files from $PDK_ROOT/$PDK and this machine sets PDK=sky130A.
       An error line, a line saying a file could not be loaded, or a controlled exit fails the run, and after a controlled exit the worker exits with status 3.
       A result is accepted only from a new plot of the expected length (Session::analysis).
     - SessionErrors.FailedAnalysisAfterGoodOneIsReported, SessionErrors.MissingModelFileIsReported, SessionErrors.ErrorLinesAreRecognised, SessionErrors.WrongLengthIsReported and LoadKit.RefusesMissingSpiceinit.
       Command.RunRefusesMissingOsdiFile, on an ihp-sg13g2 kit whose .spiceinit names an OSDI file that is not there, and LoadKit.RefusesMissingIhpSpiceinit.
       The ASAP7 case stays with pending row uvt-kitcheck:kit:asap7.
   * - R7
     - All sweeps of a worker share one deck and so shared one cache key.
       The SG13G2 ss sweep at 25 C would be served the 125 C entry (sg13_lv_nmos 1/0.13 reads 540 mV instead of 608 mV), and the op at 4 I_D would be served the I_D entry, giving V_T = V_GS1.
       A worker killed while writing left an entry that failed every later run.
     - medium
     - Built.
       The key of each result (src/spice/cache.cpp) is the SHA-256 of the cache format number, the ngspice version, the deck, the .spiceinit, every file under the kit's model folders with its relative path and the number of files of each folder, and then every command sent before the analysis, the analysis line, the expected length and the names of the vectors read back.
       Every analysis first sends the whole bias state, so two sweeps that differ in temperature or in one bias current differ in a command and get different keys.
       An entry is written to a temporary file in the cache folder and renamed into place, and it carries its key and the SHA-256 of its payload.
       A damaged entry stops the worker with a message that names it, and a failed analysis is never stored.
       A worker with a cache also follows the corner's models text through its includes and libraries, and stops when a file it reaches lies under no model folder, because the key would not follow that file.
       The sky130 corner files include models from libs.ref/sky130_fd_pr/spice, so the kit file lists that folder beside libs.tech/combined.
       The sky130 run sky130-all-9f2d4e6a57-002, served from the cache that run 001 filled, gave the same results.csv and findings.csv byte for byte.
     - CacheKey.OneDifferentCommandGivesDifferentKey, CacheKey.CommandOrderChangesKey, CacheKey.ContextFollowsOneModelByte, CacheEntry.TruncatedPayloadIsNamed, CacheEntry.TruncatedHeaderIsNamed, CacheEntry.ChangedPayloadByteFailsHash, CacheEntry.ConcurrentWritersLeaveOneEntry, ModelCoverage.FollowsIncludesLibrariesAndOsdi, ModelCoverage.FileOutsideEveryFolderIsNamed, Command.SharedCacheGivesSameResults, Command.DamagedCacheEntryFailsNamingIt and Command.CacheRefusesModelsOutsideModelFolders.
   * - R8
     - A sky130 nfet_01v8 card at tt fitted over nine geometries has a check-set current error of 15.1% rms and 95.5% at worst, with 62% at V_DS = 0.1 V on the inv_1 device.
       Fitted on the inv_1 device alone, its worst is 5.8%.
       In playback of inv_1 on the 7 by 7 Liberty grid, 14 to 18 of 49 points missed 5% or 2 ps, and at a 1.5 ns input slew 2 ps is 1.4 mV of switching threshold.
     - high
     - Built for the cards, playback not yet.
       A class card is fitted over every geometry of the class and reported, and a cell card at each geometry that the cells use starts from it and keeps its DELTA and XJ (fit_cards in src/card/stage.cpp, fit_card in src/card/cards.cpp).
       A cell card that misses the card bound of doc/bounds.rst is not written to the card library and stands in signoff/pending by name with its measured error and bias point.
     - The cards table of doc/results/sky130_cards.rst, the uvt-kitcheck:card rows of signoff/pending and CardWritten.*.
       Playback stays with pending row uvt-kitcheck:playback:sky130.
   * - R9
     - The CI sample of the first plan came to about 70 to 85 minutes of wall time on 2 cores against a limit of 60, mostly 39 class-card fits (49 to 78 CPU-minutes) and 11,760 playback transients (about 39 CPU-minutes).
       In a copied tree "cmake --build build" fails with "CMakeCache.txt directory is different" and rebuilds the original tree, so a planted bug is never compiled.
     - high
     - Built for what exists.
       CI runs the extraction of every sky130 class at every corner through signoff, and each fault builds golden_devices in a fresh relative folder build/fault inside the copy.
       CI runs the card bench at every corner, which fits the class cards of the cells' classes and the cell cards, and playback of the CI sample comes with playback.
     - The signoff run in CI and the [[fault]] entries of signoff/sky130.toml.
       The stage times of the CI log are recorded in doc/results/ci_times.rst.
       Pending row uvt-kitcheck:playback:sky130.
   * - R10
     - The inv_1 nfet gives 736 mV by maximum gm at V_DS = 0.1 V, and 661 and 662 mV by the two diode methods at V_DS of about 0.9 V.
       The 75 mV gap is mostly DIBL, so the 25 mV method-disagreement rule fired on every short device.
     - medium
     - Built.
       The diode-method limit of doc/uvt-kitcheck.rst compares the two diode methods alone (src/findings/findings.cpp), and each finding is a row of findings.csv with kit, class, geometry, corner, temperature and the difference.
       On sky130 the two diode methods differ by at most 7.5 mV, so that rule gives no finding.
       Maximum gm is moved from 100 mV to the diode's mean V_DS, (V_GS1 + V_GS2)/2, by the device's own DIBL from the transfer_dibl sweeps, and compared with the two-current V_T against the class's maximum_gm_limit_mv.
       The limits of each class and their reason are in doc/bounds.rst.
       In run sky130-all-8f64fadf8e-001 the moved gap is at most 39.2 mV at tt, against 75 mV before the move in the failing case, and the rule finds the devices that exceed it at ff and ss.
     - DiodeMethodDisagreement.*, MaximumGmDisagreement.*, MovedMaximumGm.ByHand, MethodFindings.*, ModelErrorDevices.DiblOfTheLambdaCardByHand and the method-disagreement part of doc/results/sky130_findings.rst.
   * - R11
     - Level-1 and level-3 instances answer "no such parameter vth", and their von is signed.
     - medium
     - Built.
       The golden kit tests/cases/golden/golden.toml names @m{name}[von] as the vth vector with vth_sign = "signed".
     - GoldenDevices.*
   * - R12
     - On kit devices a planted fault can reduce the error against vth.
       Dropping V_DS/2 moves ASAP7 nmos_rvt maximum gm less vth from about -75 mV to -25 mV, and p = n moves the sky130 5/0.15 two-current error from -66 mV to +57 mV.
       No [[spec]] row of a kit is therefore a reliable catch.
     - medium
     - Built.
       swapped_gate_voltages, ratio_for_root, p_channel_sign and dropped_vds_half have their patches in tests/faults/ and their [[fault]] entries in signoff/sky130.toml, and each builds golden_devices in build/fault and runs it.
     - The [[fault]] entries swapped_gate_voltages, ratio_for_root, p_channel_sign and dropped_vds_half.

Second review
-------------

A second review read the revised plan and ran no simulation.
It found the four cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 32 15 30 18

   * - No.
     - Case
     - Where
     - What was done
     - Covered by
   * - S1
     - CI fitted class cards only at tt, so a cell card at ff or ss would start from the tt class card in CI but from the ff or ss class card in the main job.
       CI would then sign off ff and ss cell cards that differ from the ones the main job writes.
     - Card fits of the CI sample
     - Built.
       The card bench fits the class cards of the cells' classes at every corner, and each cell card starts from the class card of its own corner, as in the main job.
     - The card bench of signoff/sky130.toml at tt, ff and ss.
   * - S2
     - Playback passes or fails single arcs, but one card serves several arcs.
       The three inputs of sky130 nand3_2 use the same n and p cell cards.
     - Playback and the card library
     - Not built yet (playback).
       A cell card is written only when every arc that uses it passes.
       The timed-path limit always runs on the fitted cards, and the report names every card that was not written.
     - Pending row uvt-kitcheck:playback:sky130.
   * - S3
     - A cache key that leaves out the bias left on the shared circuit by earlier sweeps would serve a wrong entry, and temperature and options carry over as well.
       A short ngspice run on this machine showed the carry-over.
       After ``option temp=100`` and an op, a second op with no temperature command also ran at 100 C.
     - Sweeps on the shared worker circuit, and the cache
     - Handled in the sweep code and the cache.
       Every analysis first sends the whole bias state from its command script in decks/commands/, which is option temp, the supply, drain and force sources, and six lines for every instance (analysis_commands in src/spice/kit_circuit.cpp).
       The cache key holds every one of those commands.
     - WorkerState.EveryAnalysisSendsTheWholeState and CacheKey.OneDifferentCommandGivesDifferentKey.
   * - S4
     - Cards for ff would be fitted and checked only below the ff supply.
       sky130 ff runs at 1.95 V and SG13G2 lv at ff at 1.32 V, above the rated 1.8 V and 1.2 V.
     - Sweep end, and the check set of the cards at ff
     - Fixed for the sweeps by the sweep end of R5.
       The check set of every card holds the V_GS and the V_DS at the corner's Liberty supply, so the end point at that supply is always checked (gate_values and card_points in src/card/).
     - The signoff row sweep_margin, which holds the sweep end at or above the corner's supply at every corner, CardGateValues.LibertyInsertedAndChecked and GoldenCard.EndPointAtTheLibertySupplyIsChecked.

Review of the card and second-kit work
--------------------------------------

A review of the card and second-kit plans ran short ngspice 45 batch decks on this machine.
C3 is built for both kits, sky130 with toxe and ihp-sg13g2 with toxo.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - A worst-error row over the written cell cards, where only cards under 5% are written, is at most 5% by construction and cannot fail.
       A first fit of sky130 nfet_01v8 W=0.65 L=0.15 at tt with twelve free parameters and an rms objective had a check-set worst of 14.2% at V_SB = 0 and 22.7% with the body points, at non-physical values (VTO 1.416 V against a measured V_TH of 0.735 V, XJ 25 um).
     - high
     - Built.
       The card bench fits every cell card of the corner, writes those under the card bound of doc/bounds.rst, keeps the rest marked as not written, and measures every kept card file again in a fresh session.
       Its row card_remeasure is the largest difference between the error measured again and the recorded one.
       The fit starts from the device's own figures and ends with a refinement on the worst error.
     - The signoff row card_remeasure, CardWritten.*, GoldenCard.CardFileMeasuredAgainGivesTheRecordedError and GoldenCard.CardWrittenWrongIsCaughtWhenMeasuredAgain, which drops THETA, writes NSUB in m^-3 and rounds KP.
   * - C2
     - The kit gives I_D of about 1e-32 A at V_DS = 0, the card gives 0, and the relative error is 1 at every such check point.
     - high
     - Built.
       The current error is taken only in the strong-inversion region that doc/uvt-kitcheck.rst gives under Level-3 cards, away from V_DS = 0 (card_error in src/card/check_set.cpp).
     - CardError.OnlyInTheRegion and GoldenCard.NoCheckPointBelowTheFloorCurrent.
   * - C3
     - On ihp-sg13g2 ``showmod`` answers toxe with ``?????????`` and toxo with 2.2404e-09.
     - high
     - Built.
       The kit file names the oxide-thickness parameter of each class, toxe on sky130 and toxo on ihp-sg13g2, and an answer that is not a number fails the run with the parameter named.
     - Command.RunRefusesOxideThicknessWithoutNumber, LoadKit.ReadsIhpSg13g2 and the ihp-sg13g2 card table of doc/results/ihp-sg13g2_cards.rst.
   * - C4
     - NSUB written in m^-3 as if it were cm^-3 gives 6.346 uA instead of 7.086 uA (W/L 1/0.5 um, V_GS 1 V, V_DS 0.1 V, V_BS -0.5 V), and a hand calculation that repeats the formula passes either way.
     - medium
     - Built.
       The test compares a card with NSUB alone, from which ngspice derives GAMMA, with the card holding GAMMA and NSUB.
     - CardCircuit.NsubAloneGivesTheCurrentOfGammaAndNsub, to 0.2% at V_SB = 0.5 V.

Review of the card redesign, the third kit and playback
-------------------------------------------------------

A review of the changed plan for the cards, the asap7 kit, playback and the stand-alone deck followed a study of the level-3 form on three cell devices, fitted from sixteen starts on every point.
The study set C5 to C7.
C5, C6, C7, C10 and C12 are built, and C11 is built in part.
C8 and C9 belong to playback of the cell cards in the kits' cell netlists.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C5
     - Fitted on every point, the fit set and the check set together, with RS and RD added and THETA free down to -1, the best level-3 card had a worst current error of 12.6% on sky130 nfet_01v8 W/L 0.65/0.15 um at tt, at V_GS = V_TH + 0.1 V and V_DS = 1.8 V.
       The same study gave 11.0% on pfet_01v8_hvt 1/0.15 um and 8.5% on sg13_lv_nmos 0.74/0.13 um, always near threshold.
       RS and RD gained at most 1.2 points on sky130, and holding LD and WD fixed gained nothing.
     - high
     - Built.
       The card bound of doc/bounds.rst stays, so cell cards are expected to stand in signoff/pending.
       Each cell card of the main job is reported with its model-form floor, a fit from the same starts on the fit set and the check set together that is never written and decides nothing (fit_card with every_point in src/card/cards.cpp, called from fit_cards in src/card/stage.cpp).
       In runs sky130-all-30046f4671-001 and ihp-sg13g2-all-30046f4671-001 the floors are 12.57% to 18.87% on sky130 and 8.32% to 9.93% on ihp-sg13g2, against cell-card errors of 15.95% to 23.03% and 9.01% to 13.29%.
       The study's lower figures came with RS and RD and THETA down to -1, which the cards do not carry.
       Playback, when built, measures every card, so that the error a designer sees is the delay and slew error of each arc.
     - The floor column of doc/results/sky130_cards.rst and doc/results/ihp-sg13g2_cards.rst, and the playback report when built.
   * - C6
     - sg13_lv_nmos W/L 0.74/0.13 um at tt, fitted from the single start of the built fitter, ends with VMAX at its lower bound of 1e3 and a worst error of 27.1%.
       12 of 16 starts stay in that minimum, and the best of the 16 reaches 13.8%, or 11.5% with RS and RD.
     - high
     - Built.
       Every card is fitted from a fixed set of starts, the device's own figures, the class card for a cell card, and six draws inside the bounds from a fixed seed (drawn_starts in src/card/cards.cpp).
       The starts share one evaluation count, each runs a short fit, and the two with the least fit-set worst error go on to the full count.
       In run ihp-sg13g2-all-30046f4671-001 the sg13_lv_nmos W/L 0.74/0.13 um card at tt ends at 9.44% on its check set, against 27.14% from the single start of the previous fitter.
     - GoldenCard.StartsRecoverTheCardFromAPoorMinimum, in which a device start at VTO = 3 V carries no current and stays above 90% alone, and the same start set with the golden card 20% away as a given start, as a cell card gets its class card, recovers the golden card to below 1%.
       No test shows a drawn start recovering a card, and cards.csv does not record which start was kept.
       The starts column of the cards reports, and FitRelativeError.EvaluationCountIsNeverPassed.
   * - C7
     - With extreme level-3 values a dc sweep in one session ran for minutes, four times in sixteen starts.
     - medium
     - Built.
       The card circuit sets .option itl1=100 itl2=50 gminsteps=10 srcsteps=10 (decks/card_circuit.sp).
       A trial card whose sweep does not converge within those counts gives no currents (CardCircuit::converged_currents), and the fit rejects that step and counts it in the card's notes, never an error of the run and never a default value.
       No time-out is used.
       No card of runs sky130-all-30046f4671-001 and ihp-sg13g2-all-30046f4671-001 had a rejected trial, because every node of the card circuit is held by a source, so only an internal node such as the one of a source resistance can fail to converge.
     - CardCircuit.NonConvergingCardIsRejectedWithinTheCounts, with RS = -10 kOhm, CardCircuit.IterationCountsAreInTheDeck, FitRelativeError.NoSlopeHoldsTheParameterAndCountsTheTrials and FitRelativeError.NonFiniteTrialIsRejected.
   * - C8
     - Every sky130 and ihp-sg13g2 cell card misses the card bound, at 15.9% to 31.4% against floors of 8.5% to 12.9%, so no card on the sky130 path from inv_1 to nand3_2 is written.
       A path gate over the written cards would have nothing to judge, and a path row in signoff/pending would put an accuracy figure there, which CI refuses.
     - high
     - Not built yet (timed path, after playback).
       The plan runs the path on the fitted cell cards, written or not, and its [[spec]] row fails CI above 10%.
       The path is its own step after playback has measured every arc, so that the step knows the error it has to meet.
     - Pending row uvt-kitcheck:playback:timed_path, which says that the path is not built, until the timed-path [[spec]] row is built.
   * - C9
     - With no card written, a bench that plays the written library again takes the largest difference over an empty set, which is 0 or no value.
     - high
     - Not built yet (playback).
       The plan's bench plays every kept cell card again, written or not, from its card file in a fresh session, and an empty set of cards fails it.
       The card bench's row card_remeasure already measures every kept card file, written or not, for the same reason (C1).
     - Pending rows uvt-kitcheck:playback:sky130 and uvt-kitcheck:playback:ihp-sg13g2, until the playback re-check [[spec]] row is built.
   * - C10
     - On ASAP7 ``showmod`` answers toxp (2.1e-9) and eot (1e-9).
       A kit file changed from toxp to eot changes none of the fit inputs of the first key (kit currents, split, starts, bounds and evaluation count), so a warm run would return the card fitted with 2.1 nm, its NSUB 4.4 times off.
       The re-check would read the same stale card and agree.
     - medium
     - Built.
       A card fit is cached like a sweep (cached_fit and fit_key in src/card/fit_cache.cpp).
       The key holds the card-circuit text with the start card, the card command scripts, the Liberty supply, every field of the fit job (TOX, W, L, the kit currents and capacitances, the junction terms, the split, the starts, the seed, the bounds' inputs and the evaluation counts), the ngspice version and a hash of the card sources taken when the tool is built (cmake/card_sources.cmake).
       A warm run fits nothing again.
     - CachedFit.FitsThatDifferOnlyInToxShareNoEntry, FitKey.EachFixedInputChangesTheKey, Command.FitCacheWarmRunEqualsColdRun and Build.CardSourceHashFollowsTheFiles.
       The warm run ihp-sg13g2-all-30046f4671-002 took 6.1 s against 751 s for the cold run ihp-sg13g2-all-30046f4671-001 with an empty cache, fitted no card, and its cards.csv, card_checks.csv and 25 card files compare equal to the cold run's with cmp.
   * - C11
     - No sky130_fd_sc_hd cell uses nfet_01v8_lvt, no ihp-sg13g2 standard cell uses an hv device, and the planned ASAP7 corners named only the INVBUF RVT and SIMPLE SLVT Liberty files.
       Five classes therefore had an empty cell set and no corner-ordering row, which reads the same as a class checked with no contradiction.
     - medium
     - Built in part.
       The corner-ordering finding (corner_ordering_findings in src/findings/findings.cpp) ranks each class that a cell of the kit's [library] table uses, nfet_01v8 and pfet_01v8_hvt on sky130 and sg13_lv_nmos and sg13_lv_pmos on ihp-sg13g2.
       A class that no cell uses, such as nfet_01v8_lvt, sg13_hv_nmos and sg13_hv_pmos, gets no row in findings.csv, and the findings report says only that it judges the classes that the kit's cells use.
       The row that names such a class as not judged, with the reason, is not built, and neither is the ASAP7 part, a cell of each threshold flavour (INVx1_ASAP7_75t_L for the lvt classes).
       Both come with the asap7 kit step, which also ranks corners by edge.
     - CornerOrderingFindings.* for the classes that cells use.
       A test in which an empty cell set gives the not-judged row comes with the asap7 kit step.
       Pending row uvt-kitcheck:findings:not_judged until then.
   * - C12
     - The ihp-sg13g2 .spiceinit loads ``$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi``.
       Run with PDK=sky130A, as this machine sets it, a deck looks for the file under sky130A, where it does not exist, and ngspice prints "Error opening osdi lib".
       A test run from the worker's own environment passes and hides it.
     - medium
     - Built.
       ``uvt-kitcheck deck`` writes a stand-alone deck for one device and analysis with absolute .lib lines, and a .spiceinit beside it with absolute osdi and sourcepath lines, so that the deck gives the same answer whatever PDK, PDK_ROOT or HOME the caller has.
     - Command.StandaloneDeckIgnoresCallerEnvironment, which runs a written ihp-sg13g2 deck with ``ngspice -b``, PDK=sky130A and HOME set to an empty folder, and compares one point with the tool's own value.
