Design review
=============

The plan was reviewed before any design work by reading and hand calculation. A second set
of cases was raised later from the plan and the specification alone. Each row gives the
failing case, its severity, the fix or the reason for none, and the test or run that covers
it. The figures inside each failing case are the review's hand calculations on the plan,
not simulation results.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A driver fed through its damping resistors rests its drains 0.6 V apart between
       ss_hot and ff, clipping first at one end and passing 1.98 V at the other.
     - serious
     - Thick-oxide cascodes on the driver, drains fed from the driver coil's centre tap on
       vdd, damping split across the outputs with its midpoint bypassed to vdd so that it
       carries no DC.
     - sweep prints ``drv_trough_v`` at compression at every corner, stress at ff_hot at
       -40 C and 85 C, and ``make crossings`` at the crossings outside CI.
   * - R2
     - A cascode gate at 0.6 vdd_pa drops the cascode source to 0.1 to 0.4 V at ss_cold and
       puts it highest at ff_hot.
     - serious
     - vb_cas from a thick-oxide diode, fed from vdd_pa by a current that does not depend on
       vb_cas. The diode was first at the output cascode's peak density on a resistive drop,
       and is now one long diode whose overdrive falls at cold (case D8).
     - sweep prints ``cs_min_v`` at compression at every corner, stress at ff_hot.
   * - R3
     - Back-off taken from P1dB leaves pout_evm25 short at both slow corners.
     - serious
     - Back-off budgeted from Psat, drains loaded with about 80 ohm differential.
     - The model bench prints ``psat_dbm`` and the back-off ``backoff_evm25_db`` beside
       ``pout_evm25_dbm`` at every corner.
   * - R4
     - The CPU budget for CI was understated by a factor of two.
     - serious
     - Benches counted from the locked rows, bias time constants under 10 ns, short steps.
     - The README records each bench's CPU time at tt and the wall time of a whole run.
   * - R5
     - The test pin does not settle into a 10 pF tester within the readout dwell.
     - serious
     - Tester load of 10 pF and 1 Mohm in every bench, 2 kohm sense resistors, 250 ns
       dwells of more than ten time constants, detector filter of a few hundred ohms.
     - readout at tt prints each code's settled error.
   * - R6
     - nMOS replicas into resistors from vdd make the pin read vdd - IR, and resistor spread
       moves every reading by 14%.
     - serious
     - Each replica is cascoded from vb_cas and folded through a thick-oxide pMOS mirror into
       a sense resistor to vss. Code 110 reads iref across an equal resistor, so the tester
       reads ratios.
     - readout at tt compares K I_ref V(code) / V(110) with the simulated device currents.
   * - R7
     - Moderate-inversion followers and a 1:6 tap spend the detector error budget on the
       follower law alone.
     - serious
     - Weak-inversion followers with a sink of at least 200 uA, a tap near 1:4, and a
       replica made of the same two followers.
     - detector at every corner, both supply ends and both temperature ends, and its
       mismatch row.
   * - R8
     - Two-port figures through the baluns cannot see the common mode, and mu can pass an
       oscillating circuit.
     - serious
     - Four-port S-parameters at the chip pins converted to mixed mode, mu taken as the lower
       of both modes, and a drain kick ring-down row.
     - sparam and kick at every corner at -40 C and 85 C.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Case
     - Fix
     - Covered by
   * - Drains swing to about 6.9 V at 3.6 V, so the output cascode's gate-drain voltage
       reaches about 4.7 V.
     - None needed, the rating is 5.5 V.
     - stress at ff_hot.
   * - The wide cascode's drain capacitance pulls the transformer off its optimum.
     - The bench transformer is tuned with the drain capacitance included.
     - sparam gain at every corner.
   * - The damped driver tank caps the driver gain near 12 to 14 dB.
     - Budget carries it.
     - sparam gain at every corner.
   * - The main pair leaves class A near 9 dBm.
     - The sweep's reference gain is taken at least 20 dB below compression.
     - sweep, whose measurement fails if no step lies that far below.
   * - OFDM peaks reach saturation.
     - The model's own sweep runs past the saturation drive to 9 dBm, where the peaks of a
       frame at -25 dB EVM at ff_hot still lie below its top step, and the model refuses any
       amplitude above that step.
     - Model bench, whose search fails rather than extrapolate.
   * - One replica follower at the full sink current offsets V_det by about 23 mV.
     - The replica copies both followers.
     - detector mismatch row.
   * - A readout judged against the loaded value at the same instant cannot see a load error.
     - Each code is compared with its source under code 000.
     - readout at tt.
   * - Gate feeds of 10 kohm and 20 pF of cascode decoupling settle in 34 to 160 ns.
     - Gate feeds of about 2.3 kohm and 3 kohm, 5 pF of cascode decoupling.
     - sweep steps of 50 ns with a 20 ns window.

Second set of cases
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - 1
     - At ff with 3.6 V the upper detector tap capacitor sees more than 5 V on every cycle,
       and a stress row over transistors alone would pass it.
     - Each upper tap capacitor is two equal MIM capacitors in series with a defined DC
       level at their midpoint. stress includes every MIM capacitor against 5 V.
     - stress at every corner at -40 C and 85 C.
   * - 2
     - A replica built at half its ratio reads back its own half voltage on the pin, so a
       readout that compares pin with source passes it while the tester's current is wrong.
     - readout also turns each code into a current with the datasheet's formula and counts
       an error beyond 5% of the simulated device current, before RF starts.
     - readout at tt in CI. Outside CI, ``signoff sim signoff/titra.toml readout --corner
       ss_cold`` on commit 13b73a7 counted no error, with every current within 5%.

Review of the first whole circuit
---------------------------------

The first whole circuit was reviewed again by reading its netlists, benches and measurement
code and by probing its sweeps. Each row gives the failing case, the fix and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - D1
     - The kit's MIM model ignores ``mult`` for capacitance, so the main level shift was
       1.5 pF where 3 pF was meant, and the layout generator cannot draw the 50 x 50 um
       cascode decoupling as one device.
     - Every MIM capacitor is a unit of at most 30 x 30 um repeated with ``m``, the driver
       coil was retuned to the new gate load, and the comments state the simulated values.
     - sparam and sweep at every corner, and LVS of the drawn output stage in its own
       configuration.
   * - D2
     - The detector mismatch row ran only at the calibration condition, where the two-point
       fit absorbs any offset or gain error of the sample.
     - The locked row now also runs at -40 C and 85 C. The detector bench uses 24 ns levels
       at a 20 ps step to keep CI within its time.
     - detector_error_mismatch, 8 samples at both temperatures, and detector_error at every
       corner.
   * - D3
     - Devices of an unrated kit model and the decoder's standard-cell transistors were
       skipped by the stress measurement without failing.
     - Any kit device that is neither rated nor a listed resistor fails the measurement, and
       the standard cells are flattened from the kit's SPICE and rated.
     - stress at every corner at -40 C and 85 C, and the known-answer test with an unrated
       model in tests/test_stress.py.
   * - D4
     - P1dB at ff_hot was 0.6 dB above its limit before layout, with the auxiliary pair
       too weak to balance the main pair's compression at fast and hot.
     - The auxiliary pair is 480 um with a 3 pF level shift, the stage is neutralized and
       carries a 1 kohm stabilizing load. P1dB is at least 17.5 dBm at every corner on the
       schematic, and the README compares it with the extracted stage at every corner.
     - sweep at every corner, ``make offset-gm`` with the results in the design notes, and
       the README's comparison of schematic and extracted figures.
   * - D5
     - The sweep accepted a raw file longer than its steps, the S-parameter figures did not
       check their band, bad-input tests matched only an exit code, the detector's level
       extraction had no test, the README computed row statuses, the decoder netlist was
       compared by a make rule, and MOSFET perimeters followed three conventions.
     - Each measurement fails on such input and has a known-answer test, a crash keeps its
       traceback, statuses come from signoff's report, the decoder netlist is a
       ``[[rebuilt]]`` entry, and every MOSFET follows the kit's xschem junction formula.
     - tests/test_sweep.py, tests/test_sparam.py, tests/test_detector.py,
       tests/test_run_main.py, tests/test_results_table.py, tests/test_cells.py, and the
       rebuilt check of ``signoff run``.

Review of the signed-off amplifier and of the plan's additions
--------------------------------------------------------------

The signed-off amplifier was reviewed again with runs on copies of its decks, and the plan's
additions were reviewed by reading. These rows take the findings on the cascode gates, the
driver's tuning and the AM-PM split. The enable mode and the views are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - D6
     - Each side's cascode gates reached vb_cas through two 1 um metal-1 rails about 230 um
       long, with the decoupling beyond the last group. With that strap in a copy of the
       extracted netlist at ss_cold the differential and common-mode mu fell below one.
     - One decoupling unit beside each cascode group, returned to the vss band through short
       links, each group's gate and each side's return as ports joined in the top level by
       an R-L network computed from the drawn geometry, the stabilizing load's midpoint
       bypassed to vss, and damping halves from each drain to that midpoint.
     - sparam and kick at every corner and both temperatures in CI with the network. The
       design notes record the case before the fix, a run at twice the estimate and a run
       with bond wires on the ground pin.
   * - D7
     - The driver was tuned low, its gain peaking near 2.2 GHz at every corner, and its own
       gain drop made much of the whole amplifier's compression.
     - The driver is drawn and extracted, its configuration has its own rows, and the coil
       is retuned on both drawn blocks so that the gain peaks inside the channels.
     - The driver configuration's driver_gain and driver_peak rows, gain_ripple at every
       corner and gain_peak at tt. The sweep prints ``driver_drop_db`` at every corner, and
       the README gives it, short of its 0.3 dB aim. The design notes record six attempts
       on copies of the sweep decks and why the drain trough bounds the drop.
   * - D8
     - The whole amplifier's AM-PM met its limit only because the driver's phase moved
       against the output stage's, which alone moved 7 degrees at ss_cold.
     - The cascode bias is one long thick-oxide diode whose overdrive falls at cold, which
       lowers vb_cas at ss and -40 C where the cascodes reached triode over the drain
       troughs, and raises it at fast and hot.
     - ampm_stage (at most 6 degrees) and ampm_driver (within 1.5 degrees either way) at
       every corner in CI.
   * - E3
     - Retuning the driver moves its phase sensitivity, so a budget set after the retune
       would not be designed.
     - The budget by stage was set before the retune and is held by rows, and the coil was
       run 5% low and high outside CI.
     - ampm_stage and ampm_driver in CI, and the coil runs in the design notes.
   * - E5
     - A strap check with resistance alone, without the decoupling's return or the p-n joint,
       and written into extraction output that nothing reruns, could not reproduce D6.
     - Each cascode group's gate and each side's decoupling return are ports of the drawn
       stage, and ``titra_cascode_gate`` in ``cells/titra.spice`` carries the straps, the
       joint, the feed and the returns with R and L into every bench.
     - sparam and kick at every corner in CI, and the run at twice the estimate in the
       design notes.

Review of the bias generator and test path
------------------------------------------

The bias generator, the detector and the test path were reviewed with runs on copies of the
decks, mismatch draws at ss_cold and the readout at a supply pairing that CI did not run.
These rows take its four findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - B1
     - The iref pin was the drain of a pMOS diode to vdd and rested near 0.13 V at ss_cold,
       so a kit nMOS sink could not deliver its 50 uA. The benches hid it with an ideal
       source.
     - An amplifier holds the pin on a copy of the system's sink diode and drives the bank
       gate, and every bench sinks the reference through a kit nMOS mirror on its own
       supply (``titra_reference_sink`` in ``benches/passives.spice``).
     - reference_pin_headroom and reference_current at every corner in CI.
   * - B2
     - Each bias diode and replica was one finger, and four mismatch draws at ss_cold
       spread the auxiliary current from -14% to +34%.
     - Ten fingers at the density of the copied device for every diode and replica, twenty
       for the auxiliary replica, and larger sense resistors.
     - main_current_mismatch, aux_current_mismatch, driver_current_mismatch and
       test_readout_mismatch at ss_cold with four draws in CI, and the planted fault
       aux_diode_whole_device on the auxiliary row.
   * - B3
     - A 10 mV tone at 10 MHz on vdd reached the output stage's gates through the level
       shift and its 2.3 kohm feeds, and vb_cas followed vdd through its feed copy.
     - Gate feeds of 0.8 kohm, a ten-finger auxiliary diode at 100 uA, a cascode bias feed
       of l = 1 from its own diode, the driver's damping raised to 690 ohm to keep its load,
       and the coil retuned to 1.60 nH.
     - supply_pushing at every corner in CI with the pushing bench. The design notes give
       the path analysis and the tone at 1 and 20 MHz.
   * - B4
     - The thick pMOS mirrors at W/L of 20 put the replica cascodes in triode at ff, 85 C,
       vdd 1.98 V and vdd_pa 3.0 V, and the readout gave two errors.
     - W/L of 80 for each 250 to 350 uA, with cascoded outputs in their own wells.
     - test_readout_low_pa in ``signoff/titra_crossing.toml``.

Review of the repaired bias generator
-------------------------------------

The repaired bias generator, the supply-pushing path and the retuned driver were reviewed with
the project's benches at other seeds, tone frequencies and temperatures, mismatch draws of the
quiescent deck, a broken-loop run of the reference amplifier and the stress deck into
mismatched loads. These rows take its five findings, its minor list and a failure of the
README's first command.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - G1
     - About one draw in three at ss_cold read a bias current more than 5% off, and CI's
       four draws passed by chance. The reference copy had been narrowed by a correction
       measured at tt.
     - The reference copy's drain is held at the pin's voltage by a cascode, the reference
       pair is at l = 2, the main and driver replicas are twenty fingers and the auxiliary
       replica two hundred, and every thick mirror is cascoded on both sides at l = 2. Each
       replica runs only under its own code and code 111, so the replicas cost no quiescent
       power.
     - test_readout_mismatch over 20 draws at ss_cold with the DC readout bench, the
       transient readout at tt and at the kept crossing, and ``make readout-yield`` over 100
       draws, recorded in the design notes.
   * - G2
     - A 10 mV tone on vdd at 20 to 80 MHz left sidebands of -39 to -35.5 dBc at ss_cold,
       where the row at 10 MHz read -43.3 dBc.
     - Gate feeds of about 270 ohm into 100 pF on vb_main and vb_aux, which replace the
       driver's damping halves as the tank's load.
     - supply_pushing as the worst of tones at 11, 20 and 42.5 MHz at every corner, with the
       82 MHz sideband printed. The aim of -45 dBc at 42.5 MHz is missed at ss_cold and
       ss_hot.
   * - G3
     - The driver's gain peak left the channels at ff and -40 C.
     - Driver coil halves of 1.63 nH.
     - driver_gain and driver_peak at both temperature ends of every corner, gain_peak at
       -40, 27 and 85 C at tt.
   * - G4
     - The reference amplifier is a feedback loop whose stability and start-up no bench
       showed.
     - A resistor tail that needs no saturation headroom and an 8.7 pF Miller capacitor.
     - reference_loop_phase_margin, reference_start_fast and reference_start_slow at every
       corner with the loop bench.
   * - G5
     - A 3:1 load at ff and -40 C took the output cascodes' gate-drain voltage over 5.5 V.
     - No static vb_cas holds both the cascode and the auxiliary device within their ratings
       at 45 degrees. The cascode gates of each side now meet the other side's through a kit
       resistor of about 290 ohm, so that they follow about 9% of their own drain swing, with
       the neutralization units grown to keep the driver's peak in the channels. It costs
       about 1 dB of P1dB and 3 to 5 points of drain efficiency, and AM-PM falls.
     - rated_voltage_vswr at eight phases at ff and -40 C. The design notes record the three
       attempts.
   * - M1
     - ``make`` on a clean clone judged the ss_cold mismatch rows at tt and failed.
     - ``scripts/typical.py`` runs its benches without mismatch samples.
     - ``make`` on a clean clone.
   * - M2
     - The amplifier's tail sat at the edge of triode at ss_cold with 1.34 uA, and the sense
       cascodes' sink was in triode because its diode stack took 2.86 V of 3.0 V.
     - The tail is a resistor, and the sense cascodes' gate comes from one long diode, which
       leaves the sink about 0.7 V.
     - The loop bench at every corner and the readout benches.

Review of the enable plan
-------------------------

The power-down mode was planned against two reviews, one of the plan's additions and one of
the enable plan on the repaired bias generator. These rows take their findings on the enable
mode.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - E1
     - Out of power-down each bias line slews on its own current, so the small-signal time
       constants said nothing of the turn-on time, and the plan's 500 ns was missed by about
       two.
     - A turn-on pulse from the logic block, ended by an RC copy of pa_en, during which the
       reference amplifier runs on a boosted tail, the iref pin is clamped to a stiff copy of
       its level, and vb_aux and vb_cas get fast feeds. The design notes give the charge
       budget node by node.
     - turn_on_switched_reference and turn_on_reference_left_on at every corner with the
       enable bench.
   * - E2
     - Pulling the iref node to vdd while the reference still sinks 50 uA draws those 50 uA
       from vdd, and an ideal bench source with its path opened drives the pin far below vss.
     - The reference is a kit nMOS sink on its own bench supply in every bench, switched with
       pa_en or left on. In power-down the iref pin is held at vss, so a reference left on
       draws its current from its own supply, which the bench counts apart.
     - off_current with the reference off, and the enable bench's run with the reference left
       on, which prints the reference's own current in power-down.
   * - E4
     - A 1.8 V pull-down on vb_cas would see about 2.4 V, a pMOS to vdd would forward-bias its
       drain, and the thick pMOS mirrors cannot be turned off from vdd.
     - vb_cas is pulled down by nfet_g5v0d10v5, the thick mirrors have no switch because their
       nMOS feeds stop, and every switch gate takes its drive through a kit resistor.
     - enable_rating at every corner and enable_rating_cold at ff and -40 C, across both edges
       at saturation drive.
   * - H1
     - With the plan's switch table the level branch stayed on in power-down, 95.4 uA at
       ff_hot against 10 uA.
     - A pfet_01v8 header between vdd and the level branch, which also stops the amplifier's
       tail.
     - off_current at every corner, and the planted fault level_header_left_out, which it
       catches.
   * - H2
     - The reference reached the bank gate only through the Miller capacitor, whose charge the
       amplifier's tail of 1.3 to 3 uA moved, so the main current settled 0.96 us after pa_en
       at tt and 8.6 us at ss_cold.
     - The Miller capacitor's free plate is held on the bank gate in power-down and on the
       level copy during the pulse, so that it holds its operating charge when it returns
       across the reference copy, and the boosted tail carries the bank gate.
     - turn_on_switched_reference and turn_on_reference_left_on at every corner, and the loop
       bench's rows with the turn-on path in place.
