TITRA datasheet
===============

TITRA is a 2.45 GHz differential linear power amplifier stage for the transmit path of a WLAN
system-on-chip on SKY130. A cascoded common-source driver feeds an output stage whose input
device is split into a main pair, biased near class A, and an auxiliary pair, biased below
threshold. As the main pair's transconductance compresses, the auxiliary pair turns on and
holds the sum flatter (offset-gm linearization). Thick-oxide cascodes take the drain swing on
a 3.3 V supply. An envelope detector reports the output power, and a test multiplexer lets a
production tester read the bias currents and the detector through one analog pin.

The tables and plots marked as written by ``scripts/datasheet.py`` come from the whole
sign-off runs that each of them names. The rest of this document describes the design.

Block diagram
-------------

::

                  vdd (1.8 V)                                       vdd_pa (3.3 V)
                     |  driver coil, centre tap on vdd                   |  transformer centre tap
     rf_in_p/n --> [ titra_driver ] --drv_p/n--> [ titra_output_stage ] --pa_out_p/n--> output transformer --> 50 ohm
     (input balun)    cascoded CS       MIM level shift, main + aux, cascodes |
                      ^      ^              ^        ^       ^                |
               vb_drv |      +---- vb_cas --+ vb_main| vb_aux|       MIM tap  v
     iref --> [ titra_bias ] ---------------+--------+-------+     [ titra_detector ] --det_out, det_ref--+
                 | vs_main, vs_aux, vs_drv, vs_ref                                                         |
                 +-------------------------------------------> [ titra_test_mux ] <------------------------+
     tm_sel[2:0] --> [ titra_test_decoder ] --en, en_b-->              |
                                                                      test

The input balun, the driver coil and the output transformer lie outside the cell. The benches
model them as lumped coupled coils with Q = 10 at 2.45 GHz and k = 0.75
(``benches/passives.spice``), and every figure below includes them.

Pins
----

The top cell is ``titra`` in ``cells/titra.spice``.

.. list-table::
   :header-rows: 1
   :widths: 18 10 12 60

   * - pin
     - direction
     - domain
     - function
   * - rf_in_p, rf_in_n
     - input
     - vdd
     - Differential RF input, terminated by 100 ohm in two halves to vss and coupled to the
       driver gates through 2 pF.
   * - drv_p, drv_n
     - output
     - vdd
     - Drains of the driver's thick-oxide cascodes, which also feed the output stage's level
       shift inside the cell. The driver coil connects across them with its centre tap on vdd,
       and they swing above vdd.
   * - pa_out_p, pa_out_n
     - output
     - vdd_pa
     - Drains of the output stage's thick-oxide cascodes. The output transformer connects
       across them with its centre tap on vdd_pa and drives the 50 ohm load. The detector taps
       these pins inside the cell, and a 1 kohm differential resistor across them holds the
       stage stable.
   * - iref
     - input
     - vdd
     - Reference current. The system sinks I_ref from this pin through an nMOS mirror. A
       small amplifier holds the pin near 0.9 V, the level of the system's own w = 4, l = 1
       sink diode at 50 uA, so that the sink delivers its current within 1%, and every bias
       branch copies the pin current.
   * - pa_en
     - input
     - vdd, digital
     - Enable, active high. Low or open, TITRA is powered down, with every bias line off,
       the test pin open and the reference input held at vss. A weak pull-down holds an open
       pin low.
   * - tm_sel0, tm_sel1, tm_sel2
     - input
     - vdd, digital
     - Test-mode code, tm_sel2 the most significant bit. A weak pull-down on each line holds
       an open bus at code 000.
   * - test
     - output
     - vdd, analog
     - Test pin. Codes 001 to 110 each connect one internal voltage through a transmission
       gate, and codes 000 and 111 leave the pin open. Codes 001, 010, 011 and 110 also power
       the replica that their voltage comes from, and code 111 powers every replica.
   * - vdd
     - supply
     - 1.8 V
     - Bias block, detector, decoder, test multiplexer and the bypass of the driver's
       damping. The driver's drain current flows through the driver coil's centre tap on the
       same supply.
   * - vdd_pa
     - supply
     - 3.3 V
     - Thick-oxide pMOS mirrors of the bias block, which fold the replica currents onto their
       sense resistors and feed the cascode bias. The output stage's drain current flows
       through the output transformer's centre tap on the same supply.
   * - vss
     - ground
     -
     - Ground of every block and the sources of the driver and output pairs.

Operation
---------

In normal operation the select lines rest at code 000 and the test pin is open. The bias
block copies I_ref into diodes of ten fingers each of the main, auxiliary and driver devices
and into the reference of the detector's sinks, so each bias current is a copy of I_ref. The
cascode gate line vb_cas comes from one long thick-oxide diode at about 1 V of overdrive, fed
from vdd_pa by a branch that does not depend on vb_cas, so it sits lowest at slow and cold.
The output stage's cascode gates take vb_cas through decoupling beside each cascode group,
and the driver's through its own 1 kohm and 3.6 pF filter. The level-shift capacitors between
the driver and the output stage let the main and auxiliary gates sit at their own bias while
both take the driver's swing. Each bias branch has a replica under its own cascode, twenty
fingers of its device and two hundred for the auxiliary pair, whose current a thick-oxide
mirror, cascoded on both sides, folds onto a sense resistor, and the test mode reads that
resistor's voltage. A replica draws current only under its own code and code 111, so the
replicas cost no quiescent power.

Operating conditions and ratings
--------------------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - min
     - typ
     - max
     - unit
   * - vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - vdd_pa
     - 3.0
     - 3.3
     - 3.6
     - V
   * - temperature
     - -40
     - 27
     - 85
     - C
   * - I_ref, sunk from iref
     -
     - 50
     -
     - uA
   * - carrier
     -
     - 2.45
     -
     - GHz
   * - load through the output transformer
     -
     - 50
     -
     - ohm

The specification's rows run at these corners, some only at tt and some also at both
temperature ends or both supply ends, as the conditions column of the electrical
characteristics gives them.

.. corners: written by scripts/datasheet.py; do not edit by hand

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - vdd (V)
     - vdd_pa (V)
     - temperature (C)
     - resistors
     - capacitors
   * - tt
     - tt
     - 1.80
     - 3.30
     - 27
     - nominal
     - nominal
   * - ss_cold
     - ss
     - 1.62
     - 3.00
     - -40
     - high
     - high
   * - ss_hot
     - ss
     - 1.62
     - 3.00
     - 85
     - high
     - high
   * - ff_hot
     - ff
     - 1.98
     - 3.60
     - 85
     - low
     - low

.. end corners

The specification sets no absolute maximum ratings for the pins. It rates each device of the
kit by the voltage across its terminals, and the row on rated voltage requires every rated
device to stay within these ratings at saturation drive, at every corner and both
temperature ends. Saturation drive is 5.3 dBm of available power from the 50 ohm source. A
stronger drive, with slow transistors and vdd at 1.98 V, takes the main pair's gates past
their rating. The capacitors' rating is the one that the stress measurement applies.

.. ratings: written by scripts/datasheet.py; do not edit by hand

.. list-table::
   :header-rows: 1

   * - devices
     - terminal pairs
     - rating (V)
   * - sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8, sky130_fd_pr__nfet_01v8_lvt, sky130_fd_pr__pfet_01v8_lvt, sky130_fd_pr__pfet_01v8_hvt
     - every pair of drain, gate, source and body
     - 1.98
   * - sky130_fd_pr__nfet_g5v0d10v5, sky130_fd_pr__pfet_g5v0d10v5
     - gate-source, gate-drain, source-body and gate-body
     - 5.5
   * - sky130_fd_pr__nfet_g5v0d10v5, sky130_fd_pr__pfet_g5v0d10v5
     - drain-source and drain-body
     - 10.5
   * - sky130_fd_pr__cap_mim_m3_1, sky130_fd_pr__cap_mim_m3_2
     - across the capacitor
     - 5

.. end ratings

Electrical characteristics
--------------------------

Every figure comes from a simulation of the whole amplifier with its bench passives, except
the last row, which simulates the output stage alone. The from column says what was
simulated. Extracted means the output stage and the driver as drawn and extracted, each with
its wiring capacitance and its parallel fingers merged, inside the other blocks' schematics,
which is what every bench of a whole sign-off run simulates. signoff's own label for such a figure
reads "on the schematic" while any block is a schematic, as the status column shows.
Schematic means every block on its schematic, and model means the fitted model of the section
Behavioural model.

.. characteristics: written by scripts/datasheet.py; do not edit by hand

Figures from ``signoff run signoff/titra.toml`` on commit e50d4b0, finished 2026-12-23 19:00 UTC, verdict OPEN and the output stage's row from ``signoff run signoff/titra_output_stage.toml`` on commit e50d4b0, finished 2026-12-23 18:25 UTC, verdict PASS. Min and max are taken over every corner, condition and sample that the row names, and typ is the figure at tt with nominal supplies and 27 C, which a row measured only at other conditions or samples does not have. Worst at names where the run gave the figure nearest the limit. The status is the one that signoff's report gives the row.

.. list-table::
   :header-rows: 1

   * - parameter
     - conditions
     - limit
     - min
     - typ
     - max
     - unit
     - worst at
     - from
     - status
   * - small-signal gain at 2.45 GHz
     - every corner
     - at least 10
     - 20.04
     - 22.99
     - 24.30
     - dB
     - ff_hot
     - extracted
     - met on the schematic
   * - output 1 dB compression point
     - every corner
     - at least 16
     - 17.08
     - 18.48
     - 18.48
     - dBm
     - ff_hot
     - extracted
     - met on the schematic
   * - AM-PM, 10 dB below P1dB up to P1dB
     - every corner
     - at most 6
     - 0.7864
     - 1.731
     - 2.178
     - deg
     - ss_cold
     - extracted
     - met on the schematic
   * - drain efficiency at P1dB
     - every corner
     - at least 15
     - 19.96
     - 27.82
     - 27.82
     - %
     - ff_hot
     - extracted
     - met on the schematic
   * - average OFDM output power at -25 dB EVM
     - every corner
     - at least 9
     - 12.84
     - 14.13
     - 14.13
     - dBm
     - ss_cold
     - model
     - met on the schematic
   * - detector error after calibration, 5 to 16 dBm
     - every corner, vdd 1.62 V and 1.98 V, -40 C and 85 C
     - at most 1.5
     - 0.5379
     -
     - 0.8735
     - dB
     - tt temp=-40 vdd=1.98
     - extracted
     - met on the schematic
   * - quiescent supply power, both domains
     - tt
     - at most 200
     - 174.5
     - 174.5
     - 174.5
     - mW
     - tt
     - extracted
     - met on the schematic
   * - largest terminal voltage over its rating
     - every corner, -40 C and 85 C
     - at most 1
     - 0.9091
     -
     - 0.9999
     -
     - ff_hot temp=85
     - extracted
     - met on the schematic
   * - input return loss at 2.45 GHz
     - every corner
     - at least 8
     - 14.95
     - 16.72
     - 16.73
     - dB
     - ss_hot
     - extracted
     - met on the schematic (stretch)
   * - average OFDM output power at -28 dB EVM
     - every corner
     - at least 9
     - 11.78
     - 13.07
     - 13.07
     - dBm
     - ss_cold
     - model
     - met on the schematic (stretch)
   * - test-pin codes or currents beyond tolerance
     - tt
     - at most 0
     - 0
     - 0
     - 0
     -
     - tt
     - extracted
     - met on the schematic
   * - lowest stability factor mu, 0.1 to 10 GHz
     - every corner, -40 C and 85 C
     - at least 1
     - 1.049
     -
     - 1.061
     -
     - ss_cold temp=85
     - extracted
     - met on the schematic
   * - ring ratio after a current kick
     - every corner, -40 C and 85 C
     - at most 0.1
     - 8.186e-07
     -
     - 4.197e-06
     -
     - ff_hot temp=-40
     - extracted
     - met on the schematic
   * - model P1dB against the transistor sweep
     - every corner
     - at most 0.5
     - 0.1481
     - 0.1925
     - 0.2516
     - dB
     - ss_cold
     - model
     - met on the schematic
   * - detector error with local mismatch
     - tt, -40 C and 85 C, 8 mismatch samples
     - at most 1.5
     - 0.5987
     -
     - 0.7875
     - dB
     - tt temp=-40 sample 6
     - extracted
     - met on the schematic
   * - AM-PM with local mismatch
     - tt, 4 mismatch samples
     - at most 6
     - 1.692
     -
     - 1.710
     - deg
     - tt sample 2
     - extracted
     - met on the schematic
   * - decoder bench mismatches and unknown outputs
     - tt
     - at most 0
     - 0
     - 0
     - 0
     -
     - tt
     - RTL and mapped netlist
     - met
   * - decoder slack at the slow corner
     - tt
     - at least 0
     - 4.385
     - 4.385
     - 4.385
     - ns
     - tt
     - routed decoder
     - met
   * - decoder slack at the fast corner
     - tt
     - at least 0
     - 4.197
     - 4.197
     - 4.197
     - ns
     - tt
     - routed decoder
     - met
   * - decoder routing violations
     - tt
     - at most 0
     - 0
     - 0
     - 0
     -
     - tt
     - routed decoder
     - met
   * - P1dB at ff, 85 C, 1.62 V and vdd_pa 3.0 V
     - ff_hot, vdd 1.62 V, vdd_pa 3 V
     - at least 16
     - 16.15
     -
     - 16.15
     - dBm
     - ff_hot vdd=1.62 vdd_pa=3.0
     - extracted
     - met on the schematic
   * - largest minus smallest two-port gain from 2.400 to 2.4835 GHz, 10 MHz steps
     - every corner
     - at most 0.5
     - 0.06559
     - 0.08500
     - 0.1084
     - dB
     - ss_cold
     - extracted
     - met on the schematic
   * - frequency of the two-port gain's peak, at both ends of the temperature range and at 27 C
     - tt, -40 C and 27 C and 85 C
     - at least 2.4 and at most 2.4835
     - 2.437
     - 2.439
     - 2.439
     - GHz
     - tt temp=85
     - extracted
     - met on the schematic
   * - largest terminal voltage of any transistor over its rating, at saturation drive into a 3:1 VSWR load at eight phases
     - ff_hot, -40 C, load_phase 0 deg and 45 deg and 90 deg and 135 deg and 180 deg and 225 deg and 270 deg and 315 deg
     - at most 1
     - 0.9999
     -
     - 0.9999
     -
     - ff_hot load_phase=90 temp=-40
     - extracted
     - met on the schematic
   * - phase change from the driver drains to the load over the am_pm row's window
     - every corner
     - at most 6
     - 1.546
     - 2.450
     - 2.653
     - deg
     - ss_cold
     - extracted
     - met on the schematic
   * - phase change from the source to the driver drains over the am_pm row's window
     - every corner
     - at least -1.5 and at most 1.5
     - 0.2912
     - 0.7663
     - 0.8043
     - deg
     - ss_cold
     - extracted
     - met on the schematic
   * - worst level of one amplitude-modulation sideband relative to the carrier at the load, over tones of 10 mV peak at 11, 20 and 42.5 MHz on vdd together with one at 82 MHz that is printed but not judged, at -12.7 dBm available input, 10 dB below the typical input compression point
     - every corner
     - at most -42
     - -51.36
     - -46.65
     - -44.13
     - dBc
     - ss_cold
     - extracted
     - met on the schematic
   * - iref pin voltage with 50 uA sunk by the bench's kit nMOS mirror on its own supply
     - every corner
     - at least 0.4
     - 0.9115
     - 0.9531
     - 0.9990
     - V
     - ss_hot
     - extracted
     - met on the schematic
   * - current that the bench's kit nMOS mirror, fed with 50 uA, delivers from the iref pin
     - every corner
     - at least 49.5 and at most 50.5
     - 49.97
     - 50.15
     - 50.33
     - uA
     - ff_hot
     - extracted
     - met on the schematic
   * - main device current of one side, within 10% of its 16.7 mA without mismatch
     - ss_cold, 4 mismatch samples
     - at least 15 and at most 18.4
     - 16.02
     -
     - 16.37
     - mA
     - ss_cold sample 3
     - extracted
     - met on the schematic
   * - auxiliary device current of one side, within 15% of its 0.98 mA without mismatch
     - ss_cold, 4 mismatch samples
     - at least 0.83 and at most 1.13
     - 0.9105
     -
     - 1.011
     - mA
     - ss_cold sample 3
     - extracted
     - met on the schematic
   * - driver device current of one side, within 10% of its 5.85 mA without mismatch
     - ss_cold, 4 mismatch samples
     - at least 5.26 and at most 6.43
     - 5.580
     -
     - 5.767
     - mA
     - ss_cold sample 1
     - extracted
     - met on the schematic
   * - readout errors at DC, each code's operating point through the multiplexer into the tester channel, with local mismatch of the bias diodes, replicas, mirrors, sense resistors and the devices they copy
     - ss_cold, 20 mismatch samples
     - at most 0
     - 0
     -
     - 0
     -
     - ss_cold sample 1
     - extracted
     - met on the schematic
   * - phase margin of the reference amplifier's loop broken at its sense gate, with the kit nMOS sink and 10 pF on the iref pin
     - every corner
     - at least 45
     - 53.94
     - 64.26
     - 89.42
     - deg
     - ff_hot
     - extracted
     - met on the schematic
   * - larger error of the pin and main-device currents against the operating point, 30 us after every supply and the sink's feed ramp from zero in 100 ns in a transient from zero
     - every corner
     - at most 1
     - 0.001346
     - 0.008500
     - 0.01616
     - %
     - ss_cold
     - extracted
     - met on the schematic
   * - larger error of the pin and main-device currents against the operating point, 50 us after every supply and the sink's feed end a 1 ms ramp from zero in a transient from zero
     - every corner
     - at most 1
     - 8.151e-08
     - 8.151e-08
     - 7.375e-07
     - %
     - ss_cold
     - extracted
     - met on the schematic
   * - current from vdd and vdd_pa together in power-down, with the reference off, from a transient
     - every corner, drive 0, reference 0
     - at most 10
     - 0.0002104
     -
     - 7.309
     - uA
     - ff_hot drive=0 reference=0
     - extracted
     - met on the schematic
   * - pa_en rising to gain within 0.2 dB and phase within 1 degree of the settled values at 10 dB below compression, with the reference switched on with pa_en
     - every corner, drive 0, reference 0
     - at most 500
     - 216.6
     -
     - 499.9
     - ns
     - ss_cold drive=0 reference=0
     - extracted
     - met on the schematic
   * - pa_en rising to gain within 0.2 dB and phase within 1 degree of the settled values at 10 dB below compression, with the reference left on in power-down
     - every corner, drive 0, reference 1
     - at most 500
     - 216.6
     -
     - 499.9
     - ns
     - ss_cold drive=0 reference=1
     - extracted
     - met on the schematic
   * - output power in power-down with the input at saturation drive, below the on-state output
     - every corner, drive 1, reference 0
     - at least 30
     - 114.4
     -
     - 127.8
     - dB
     - ff_hot drive=1 reference=0
     - extracted
     - met on the schematic
   * - pa_en falling until the output is 30 dB below its on-state level, at saturation drive
     - every corner, drive 1, reference 0
     - at most 500
     - 18.27
     -
     - 37.05
     - ns
     - ss_hot drive=1 reference=0
     - extracted
     - met on the schematic
   * - largest terminal voltage of any transistor over its rating across pa_en falling and rising with the input at saturation drive
     - every corner, drive 1, reference 0
     - at most 1
     - 0.9134
     -
     - 1.063
     -
     - ff_hot drive=1 reference=0
     - extracted
     - pending
   * - largest terminal voltage of any transistor over its rating across pa_en falling and rising with the input at saturation drive, at -40 C
     - ff_hot, drive 1, reference 0, -40 C
     - at most 1
     - 1.008
     -
     - 1.008
     -
     - ff_hot drive=1 reference=0 temp=-40
     - extracted
     - pending
   * - drain efficiency of the output stage alone
     - every corner
     - at least 15
     - 22.28
     - 30.11
     - 30.11
     - %
     - ff_hot
     - extracted
     - met

.. end characteristics

Curves
------

Each plot draws each corner of the specification in its own colour.

.. curves: written by scripts/datasheet.py; do not edit by hand

From ``signoff run signoff/titra.toml`` on commit e50d4b0, finished 2026-12-23 19:00 UTC, verdict OPEN.

.. figure:: datasheet_sweep.png

   Output power, gain and AM-PM against available input power, from the transistor sweep of the model bench. AM-PM is the output phase less its value at the lowest step.

.. figure:: datasheet_efficiency.png

   Drain efficiency of the output stage, output power into 50 ohm over the output-stage supply power, from the same sweep.

.. figure:: datasheet_sparam.png

   S21 and S11 from 0.1 to 10 GHz through the bench's input balun and output transformer, 50 ohm on each side. The dashed line marks 2.45 GHz.

.. figure:: datasheet_detector.png

   V_det against output power at both temperature ends and both supply ends, and its error after each corner's calibration at 27 C and nominal supplies. The shaded span is the judged range and the line the specification's limit. The ss_cold curves lie under those of ss_hot, whose runs they repeat.

.. figure:: datasheet_evm.png

   EVM of the model driven with the OFDM frame against average output power, over the 20 dB of drive below the drive whose peaks reach r_top.

.. end curves

Behavioural model
-----------------

A memoryless AM-AM and AM-PM model, fitted at each corner to a transistor sweep of the whole
amplifier, stands in for the amplifier when it is driven with OFDM frames. Amplitudes are
complex envelopes in sqrt(W), so ``|x|^2`` is the available input power and ``|y|^2`` the
output power. With ``r = |x|`` and ``u = r / r_top``, where r_top is the top step of the
sweep, the model is

::

    |y|    = g r (1 + k u^2) / (1 + (g r / a_sat)^(2 s))^(1 / (2 s))
    phi(r) = c2 u^2 + c3 u^3 + c4 u^4 + c5 u^5
    y      = |y| exp(j (arg x + phi(r)))

with small-signal gain g, saturated output amplitude a_sat, smoothness s and the gain change
k that the main and auxiliary pairs leave below saturation. The gain g is the sweep's own
reference gain, the mean of its steps at least 20 dB below P1dB. A least-squares fit of the
gain in dB gives a_sat, s and k, and a linear fit of the phase gives c2 to c5, with the
constant phase left out. The model refuses any amplitude above r_top, so it is never
extrapolated. The model bench (``benches/model.py``) runs the sweep up to 9 dBm available
input power and drives the model with an IEEE 802.11a 54 Mb/s frame of 64-QAM OFDM symbols
(``titra/ofdm.py``). EVM is the RMS error of the data subcarriers after one complex gain over
the frame, relative to the RMS of the constellation.

The tables give g in dB, a_sat and r_top as powers in dBm, and the phase coefficients in
degrees.

.. model: written by scripts/datasheet.py; do not edit by hand

From ``signoff run signoff/titra.toml`` on commit e50d4b0, finished 2026-12-23 19:00 UTC, verdict OPEN.

.. list-table::
   :header-rows: 1

   * - corner
     - gain (dB)
     - a_sat (dBm)
     - s
     - k
     - c2 (deg)
     - c3 (deg)
     - c4 (deg)
     - c5 (deg)
     - r_top (dBm)
   * - tt
     - 23.19
     - 20.74
     - 1.842
     - 0.0369
     - -85.52
     - 337.41
     - -438.58
     - 185.99
     - 8.99
   * - ss_cold
     - 24.53
     - 19.43
     - 1.858
     - 0.0576
     - -96.11
     - 366.18
     - -474.04
     - 202.09
     - 8.99
   * - ss_hot
     - 23.20
     - 19.66
     - 1.768
     - 0.0350
     - -90.92
     - 317.67
     - -390.09
     - 160.76
     - 8.99
   * - ff_hot
     - 20.21
     - 22.49
     - 1.225
     - -0.0783
     - -38.10
     - 127.38
     - -145.36
     - 55.26
     - 8.99

The compression points of the fit and of the transistor sweep it was fitted to, and the average powers of the OFDM frame where the model's EVM reaches -25 and -28 dB.

.. list-table::
   :header-rows: 1

   * - corner
     - P1dB transistor (dBm)
     - P1dB model (dBm)
     - difference (dB)
     - input at -25 dB (dBm)
     - output at -25 dB (dBm)
     - input at -28 dB (dBm)
     - output at -28 dB (dBm)
   * - tt
     - 18.38
     - 18.19
     - -0.19
     - -8.46
     - 14.13
     - -9.73
     - 13.07
   * - ss_cold
     - 17.04
     - 16.79
     - -0.25
     - -11.10
     - 12.84
     - -12.35
     - 11.78
   * - ss_hot
     - 17.09
     - 16.94
     - -0.15
     - -9.68
     - 12.91
     - -10.98
     - 11.82
   * - ff_hot
     - 17.05
     - 17.28
     - +0.22
     - -5.39
     - 13.98
     - -7.04
     - 12.60

.. end model

Output power detector
---------------------

Each output drain drives the gate of a source follower through a capacitive tap of about
1:4.6. The two followers share one source node and its current sink, so that node follows
the higher gate and rises with the amplitude of the drain swing, and a 320 ohm and 16 pF
filter turns it into det_out. A replica pair without RF gives det_ref through an equal
filter (``cells/titra_detector.spice``). The detector reading is

::

    V_det = V(det_out) - V(det_ref) = V(100) - V(101)

where V(code) is the test pin's voltage under that code. V_det is close to a straight line
in the output amplitude A = sqrt(10^(P / 10)), with P the output power into 50 ohm in dBm and
A in sqrt(mW).

A system calibrates each part once, at 27 C and nominal supplies. It reads V_det with the
output at 7 dBm and at 15 dBm, and fits the line V_det = a + b A through the two points, so
that

::

    b = (V_15 - V_7) / (A_15 - A_7)
    a = V_7 - b A_7
    P = 20 log10((V_det - a) / b)   dBm

with A_7 and A_15 the amplitudes at 7 and 15 dBm. A reading at or below a has no power
estimate. The detector bench (``benches/detector.py``) runs that calibration at each corner
and then the same levels at each supply and temperature end, where the output-stage supply
follows vdd to the same end of its range. The calibration interpolates V_det at 7 and 15 dBm
in amplitude between the bench's levels. The error is ``|P - P_true|``, judged as its largest
value from 5 to 16 dBm. Corners ss_cold and ss_hot differ only in temperature, which these
conditions set, so their rows match.

.. detector: written by scripts/datasheet.py; do not edit by hand

From ``signoff run signoff/titra.toml`` on commit e50d4b0, finished 2026-12-23 19:00 UTC, verdict OPEN.

.. list-table::
   :header-rows: 1

   * - corner
     - V_det at 7 dBm (mV)
     - V_det at 15 dBm (mV)
     - a (mV)
     - b (mV per sqrt(mW))
   * - tt
     - 31.59
     - 124.70
     - -29.99
     - 27.508
   * - ss_cold
     - 31.79
     - 125.16
     - -29.97
     - 27.585
   * - ss_hot
     - 31.79
     - 125.16
     - -29.97
     - 27.585
   * - ff_hot
     - 32.62
     - 126.00
     - -29.14
     - 27.587

Largest error from 5 to 16 dBm after each corner's calibration, in dB.

.. list-table::
   :header-rows: 1

   * - corner
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.98 V
   * - tt
     - 0.694
     - 0.873
     - 0.660
     - 0.557
   * - ss_cold
     - 0.740
     - 0.861
     - 0.709
     - 0.639
   * - ss_hot
     - 0.740
     - 0.861
     - 0.709
     - 0.639
   * - ff_hot
     - 0.538
     - 0.787
     - 0.730
     - 0.565

.. end detector

Power-down
----------

pa_en low, or left open, powers TITRA down. The logic block turns every bias line off: the
driver's line first, then the output stage's lines, which are pulled to vss with vb_cas about
15 ns later, and the pMOS bank gate, which a weak switch pulls to vdd over about 30 ns, so that
the reference copy's drain is not lifted past its rating. The reference amplifier's level
branch is opened by a header, which also stops its tail, and the iref pin is held at vss, so a
reference left on draws its current from its own supply and no junction is forward-biased. The
test pin is open and every replica is off in power-down, whatever the code on tm_sel.

.. list-table::
   :header-rows: 1

   * - pa_en
     - tm_sel
     - amplifier
     - test pin
   * - 0 or open
     - any
     - powered down
     - open
   * - 1
     - 000
     - on
     - open
   * - 1
     - 001 to 110
     - on
     - the code's source, as the section Test mode gives it
   * - 1
     - 111
     - on, every replica running
     - open

When pa_en rises, the logic also raises a turn-on pulse that lasts until a delayed copy of
pa_en, a kit resistor into a MIM capacitor, crosses its threshold. The design notes give its
width by corner with the runs that measured it. For that time the reference amplifier runs on a boosted tail, the iref pin is clamped
to a stiff copy of its level, the Miller capacitor's free plate sits on that copy, and vb_aux
and vb_cas each get a fast feed of their own, so that every bias line lands near its operating
point when the pulse ends. The design notes give the charge budget node by node.

The enable bench (``benches/enable.sp``) starts in power-down at 10 dB below compression and
raises pa_en at 300 ns, with the reference switched on with pa_en or left on, and reads the
off-state current before the edge. Its saturation run drops pa_en and raises it again with
the input at saturation drive. The turn-on time runs from pa_en's 50% crossing until gain
stays within 0.2 dB and phase within 1 degree of their settled values.

.. enable: written by scripts/datasheet.py; do not edit by hand

From ``signoff run signoff/titra.toml`` on commit e50d4b0, finished 2026-12-23 19:00 UTC, verdict OPEN.

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - off-state current, reference off
     - uA
     - 0.02513
     - 0.0002104
     - 0.1199
     - 7.309
   * - turn-on, reference switched with pa_en
     - ns
     - 328.9
     - 499.9
     - 413.0
     - 216.6
   * - turn-on, reference left on
     - ns
     - 328.9
     - 499.9
     - 413.0
     - 216.6
   * - turn-off to 30 dB of isolation
     - ns
     - 19.50
     - 30.11
     - 37.05
     - 18.27
   * - isolation at saturation drive
     - dB
     - 114.7
     - 125.3
     - 127.8
     - 114.4
   * - terminal voltage over rating across both edges
     -
     - 0.9293
     - 0.9316
     - 0.9134
     - 1.063

.. end enable

.. figure:: datasheet_turn_on.png

   Gain and phase of each RF cycle after pa_en rises, less their settled values, with the
   reference switched on with pa_en, from the same run. The shaded bands are the turn-on
   limits and the dashed line the 500 ns budget.

Supply pushing
--------------

A tone on vdd modulates the bias and reaches the load as amplitude-modulation sidebands. The
pushing bench (``benches/pushing.sp``) puts four tones of 10 mV peak on vdd at once, at 11, 20,
42.5 and 82 MHz, whose harmonics and sums miss each other, and drives the amplifier 10 dB below
its typical input compression point. The row supply_pushing is the worst sideband of the
first three tones, at most -42 dBc. The 82 MHz tone is printed but not judged, with an aim of
-42 dBc, which the design reaches only at tt and ff_hot. The aim of -45 dBc for the first three
tones is missed at ss_cold and ss_hot. The table gives each tone's sideband
relative to the carrier, in dBc.

.. pushing: written by scripts/datasheet.py; do not edit by hand

From ``signoff run signoff/titra.toml`` on commit e50d4b0, finished 2026-12-23 19:00 UTC, verdict OPEN.

.. list-table::
   :header-rows: 1

   * - tone (MHz)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 11
     - -54.0
     - -52.2
     - -53.0
     - -57.5
   * - 20
     - -51.0
     - -48.9
     - -49.8
     - -55.0
   * - 42.5
     - -46.6
     - -44.1
     - -45.1
     - -51.4
   * - 82
     - -42.6
     - -40.2
     - -41.3
     - -47.3

.. end pushing

Test mode
---------

The decoder turns the code on tm_sel2, tm_sel1 and tm_sel0 into one enable of the test
multiplexer, whose transmission gates connect one source to the test pin. The tester reads
the pin with a channel of 10 pF and 1 Mohm, which the benches of the amplifier place on it.
For each reading the tester

1. drives the code onto the select lines with the amplifier powered and I_ref applied,
2. waits for the replica of that code to turn on and the pin to settle, and reads its level,
3. returns the lines to code 000, or leaves them open, for normal operation.

The bias currents follow from the sense voltages and the reference, which carries five times
I_ref on a sense resistor drawn like the others, so the resistors' spread cancels in the
ratio. The reference copy's drain is held at the iref pin's voltage by a cascode, so the
ratio to I_ref holds whatever the sense voltage.

::

    I = K I_ref V(code) / V(110)

Each K follows from the width of the branch's devices over its replica's, the mirror ratio
onto its sense resistor and the reference copy's ratio to I_ref (``cells/titra_bias.spice``).
The output power comes from V_det as the section Output power detector gives it.

Under mismatch at ss_cold, 100 draws of the DC readout (``make readout-yield`` on the tree of
commit 503daab) all read each current within 5%, with sigmas of 1.27%, 1.38% and 1.25% for
main, auxiliary and driver.

The readout bench (``benches/readout.sp``) first holds code 111, where every replica runs with
the pin open, so that each sense voltage is read unloaded. It then returns to code 000 and
steps through codes 001 to 110 with the amplifier at its typical input compression point,
switching the select lines with 1 ns edges through 50 ohm drivers, and holds each code for
its dwell, in which the code's replica turns on. The table gives each code's dwell in the
bench and how far the pin ended from its source. The currents table gives the bias currents
read with the formula against the simulated drain currents.

.. readout: written by scripts/datasheet.py; do not edit by hand

From ``signoff run signoff/titra.toml`` on commit e50d4b0, finished 2026-12-23 19:00 UTC, verdict OPEN. The bench reads each level as the mean of the last 5 ns of its dwell and judges the pin against its source, read unloaded at the end of code 111, within 1 %.

.. list-table::
   :header-rows: 1

   * - code
     - the test pin carries
     - K
     - dwell in the bench (ns)
     - pin against source (%)
   * - 000
     - nothing, every gate open and every replica off
     -
     - 250 to 300
     -
   * - 001
     - vs_main, the main replica's sense voltage
     - 720
     - 300 to 450
     - 0.000
   * - 010
     - vs_aux, the auxiliary replica's sense voltage
     - 38.4
     - 450 to 700
     - 0.428
   * - 011
     - vs_drv, the driver replica's sense voltage
     - 200
     - 700 to 850
     - 0.277
   * - 100
     - det_out, the detector output
     -
     - 850 to 1000
     - 0.294
   * - 101
     - det_ref, the detector replica's output
     -
     - 1000 to 1150
     - 0.291
   * - 110
     - vs_ref, the reference copy's sense voltage
     -
     - 1150 to 1300
     - 0.164
   * - 111
     - nothing, every gate open and every replica on
     -
     - 100 to 250
     -

The bench reads the currents with the reference current that its sink delivers, i(v.xsink.vmeter), from the sources' levels under code 111 from 80 to 100 ns, before the RF starts, and judges each against the simulated drain current within 5 %. It counts 0 codes or currents beyond their tolerance.

.. list-table::
   :header-rows: 1

   * - branch
     - K
     - read (mA)
     - simulated (mA)
     - error (%)
   * - main pair, both sides
     - 720
     - 38.701
     - 38.794
     - 0.24
   * - auxiliary pair, both sides
     - 38.4
     - 2.514
     - 2.556
     - 1.64
   * - driver pair, both sides
     - 200
     - 12.955
     - 12.992
     - 0.28

.. end readout

Layout of the output stage
--------------------------

The output stage is drawn in Magic from the kit's device generators. The picture is the drawn
cell, and the design notes describe its floor plan under Layout of the output stage.

.. image:: titra_output_stage.png

Layout of the driver
--------------------

The driver is drawn the same way, with its common-source pair in one interdigitated row, the
thick-oxide cascodes beside it and its capacitors as kit units. The design notes describe it
under Layout of the driver.

.. image:: titra_driver.png
