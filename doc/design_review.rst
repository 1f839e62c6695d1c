Design review
=============

The plan was reviewed before any design work by reading and hand calculation. A second set
of cases was raised later from the plan and the specification alone. Each row gives the
failing case, its severity, the fix or the reason for none, and the test or run that covers
it. The figures inside each failing case are the review's hand calculations on the plan,
not simulation results. Rows whose part is not built yet name the pending entry that holds
them.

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
       -40 C and 85 C. The slow-hot crossing run is listed in signoff/pending until run.
   * - R2
     - A cascode gate at 0.6 vdd_pa drops the cascode source to 0.1 to 0.4 V at ss_cold and
       puts it highest at ff_hot.
     - serious
     - vb_cas from a thick-oxide diode at the output cascode's peak density on a resistive
       drop, fed from vdd_pa by a current that does not depend on vb_cas.
     - sweep prints ``cs_min_v`` at compression at every corner, stress at ff_hot.
   * - R3
     - Back-off taken from P1dB leaves pout_evm25 short at both slow corners.
     - serious
     - Back-off budgeted from Psat, drains loaded with about 80 ohm differential.
     - sweep prints ``psat_dbm`` at every corner now. The model bench, which prints the
       back-off beside ``pout_evm25_dbm``, is not built yet and is listed in signoff/pending.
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
     - The model's own sweep runs to the saturation drive.
     - Model bench, listed in signoff/pending.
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
