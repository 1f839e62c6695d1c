Design notes
============

These notes begin with the drawn output stage and what the offset-gm pair buys. Each later
entry is a failure met while the circuit was built, with its cause and its fix. Its figures
come from the run named beside them, on the circuit as it stood before the fix, so no
generator remakes them.

Layout of the output stage
--------------------------

``layout/titra_output_stage.tcl`` draws the stage in Magic from the kit's device generators,
and ``make layout`` writes ``build/layout/titra_output_stage.gds``. The picture below is
written by ``scripts/layout_png.py`` from that GDS.

.. image:: titra_output_stage.png

The cell is 398 x 167 um (66225 um2, the area that ``signoff run`` reported on the tree of
commit 61a56e7). The main and auxiliary devices sit in one row of 16 groups of
5 x 0.15 um fingers, the eight main groups with 18 fingers and the eight auxiliary groups
with 24. The order is
Mp An Mn Ap Mn Ap Mp An, then mirrored, so each pair is ABBA, every auxiliary group sits
between main groups, and all four devices share the row's centroid. The positive side's
cascodes, four groups of 30 fingers of 10 x 0.5 um, lie above the row and the negative
side's below it as a mirror image. The level-shift capacitor units and the gate-feed
resistors are on the left, where g_p, g_n, vb_main and vb_aux enter. The neutralization
capacitors and a vss spine are on the right.

Each cascode group has its own gate rails, joined by two bars at its ends that pass under the
output bus to a four-metal gate plate, which is the group's port. A 29 um decoupling unit
stands beyond each plate, reached on metal 5, and its bottom-plate strip sits on a metal-3
bar that links in the gaps between the plates take under the output bus to metal-4 pads
above the cascode source strap. Those pads are each side's decoupling return port. The top
level joins the group ports, the returns and vb_cas with the R-L network described under
"Cascode gates not an AC ground as drawn".

The two halves of the stabilizing load stand in a column beyond the right spine, joined at
the cell's centre line, with a 3 um met5 band from each to its drain bus. Beside the column,
the midpoint's 25 um bypass unit returns to vss on a metal-5 tongue of the vss band, and a
10 um damping unit above and below it, each with a 100 ohm resistor, reaches the drain wires.

Each output drain bus is met4 and met5 stacked, 24 um deep over the whole cascode row. The
kit gives no electromigration limits, so it is sized from estimates of 1.5 mA/um for met4
and 2.3 mA/um for met5 against the 90 mA drain peak. Each cascode source rises on met3 as
wide as its diffusion into a 6 um met2 and met3 bus. vss is a met4 and met5 band over the row
with met3 to met5 spines at both ends, and substrate taps run along every row.

Dummy fingers, guard rings around the transistor groups, fill, pads and the seal ring are not
drawn, antenna rules are not run, and the extraction is capacitance only. In ``make extract``
on commit 5f6378f, whose layout was the first one signed off, the largest extracted wiring
capacitances were about 300 fF from each cascode source node to vss, 190 fF from it to its
drain, and 406 fF on vb_cas.

Layout of the driver
--------------------

``layout/titra_driver.tcl`` draws the driver in Magic from the kit's device generators, and
``make layout`` writes ``build/layout/titra_driver.gds``. The picture below is written by
``scripts/layout_png.py`` from that GDS.

.. image:: titra_driver.png

The cell is 183 x 62 um, with the positive side above the centre line and the negative side
mirrored below it. The common-source pair lies in the middle as one row of four groups of ten
5 um fingers in the order p n n p, so that both devices share one centroid. Its gate trunks
run above and below the row, and vss runs on a metal-4 band over the row between two spines.
The thick-oxide cascodes stand directly above and below the row, each on its own source bus,
and their drains leave on metal 4 and metal 5. To the left of the row lie the gate feeds,
whose lower ends meet on the centre line as vb_drv, the two 25 x 20 um coupling units of each
side, and the termination halves, whose midpoint joins the vss band. To the right lie the two
30 x 30 um filter units of the cascode gate beside the right spine, the filter resistor on
the centre line, the damping halves, whose inner ends meet as the damping midpoint, and the
30 x 30 um damping capacitor, whose bottom plate is the vdd port. Substrate taps run along
the row and both cascodes, and every port is labelled on metal in the top cell in the
schematic's order. Its own configuration, ``signoff/titra_driver.toml``, runs DRC, LVS and
the driver bench, the drawn driver alone from the input balun through the top level's gate
wire into the extracted output stage with its coil.

What the offset-gm pair buys
----------------------------

``make offset-gm`` runs the sweep bench at tt and ff_hot on the schematic twice, once as
designed and once in a copy whose auxiliary gates are tied to vss, with their level-shift
capacitors and gate feeds still loading the driver. On commit d8f5017 it printed these
figures. Droop is the reference gain less the gain where the output lies 10 dB below P1dB.

.. list-table::
   :header-rows: 1

   * - corner
     - auxiliary pair
     - P1dB (dBm)
     - AM-PM (deg)
     - gain (dB)
     - droop (dB)
   * - tt
     - on
     - 20.05
     - 2.02
     - 24.16
     - -0.009
   * - tt
     - held off
     - 11.34
     - 0.49
     - 20.43
     - 0.095
   * - ff_hot
     - on
     - 18.06
     - 0.89
     - 21.46
     - 0.075
   * - ff_hot
     - held off
     - 11.05
     - 0.57
     - 17.77
     - 0.093

With the auxiliary pair held off, the main pair alone compresses from about 11 dBm, so the
technique adds about 8.7 dB of P1dB at tt and 7.0 dB at ff_hot. The auxiliary pair also
carries part of the small-signal current, which adds 3.7 dB of gain, and it costs up to
1.5 degrees of AM-PM.

Crossings
---------

``make crossings`` runs the shortest bench of each block at the crossings that the
specification's ranges allow, through ``signoff sim`` on ``crossings/titra_crossings.toml``,
which adds the crossing corners to the sign-off configuration. The amplifier's crossings run
sparam, sweep, stress, quiescent, readout, detector and kick, and the skewed corners run
quiescent and readout for the pMOS mirrors and the transmission gates. It last ran on the tree
of commit 8b2bfbc, with the drawn output stage, the driver at 7 mA a side, the stress bench at
5.3 dBm and no mismatch samples, in 29 minutes with six simulations at a time.
``signoff sim`` labels each figure as met or missed on the schematic, although the run folders'
netlists hold the merged extraction of the drawn stage.

.. list-table::
   :header-rows: 1

   * - crossing
     - process, supplies, temperature, passives
     - rows missed
   * - ss_cold
     - ss, 1.62 V, vdd_pa 3.0 V, -40 C, res and cap high
     - none
   * - ff_hot_low_supply
     - ff, 1.62 V, vdd_pa 3.0 V, 85 C, res and cap low
     - none, with P1dB at 16.53 dBm
   * - ss_cold_passives_low
     - ss, 1.62 V, vdd_pa 3.0 V, -40 C, res and cap low
     - none
   * - ff_hot_passives_high
     - ff, 1.98 V, vdd_pa 3.6 V, 85 C, res and cap high
     - none of the rows set at every corner. quiescent_power, a row of tt only, read 223.4 mW
   * - sf
     - sf, 1.8 V, vdd_pa 3.3 V, 27 C, res and cap nominal
     - none
   * - fs
     - fs, 1.8 V, vdd_pa 3.3 V, 27 C, res and cap nominal
     - none

The lowest figures over the crossings were a mu of 1.0059 and a rating ratio of 0.99971, both
at ff_hot_passives_high, AM-PM of 4.33 degrees at ss_cold, and a detector error of 0.906 dB at
ss_cold_passives_low. The first run of the same target, on commit 5f6378f before the driver
current was raised, gave P1dB of 15.89 dBm at ff_hot_low_supply and 216.7 mW of quiescent power
at ff_hot_passives_high, and an earlier one, on the tree of commit 9562b42, found the detector
gate over its rating at ff_hot_passives_high. The entries on the detector gate and on P1dB
with both supplies low give the details, and both cases are kept as rows that run in CI on
every commit.

Cascode bias with a zero-current state
--------------------------------------

The first bias schematic fed the vb_cas stack from a second output of the main replica's
thick-oxide pMOS mirror. That replica sits under a cascode gated by vb_cas, so with vb_cas at
zero no current flowed and vb_cas stayed at zero, a stable state with the amplifier off. The
stack is now fed by its own main-density finger under a thick-oxide cascode gated from vdd,
which does not depend on vb_cas.

Driver damping a third of its intended value
--------------------------------------------

The damping resistor was first drawn as 8.3 squares of generic poly, about 200 ohm, where
600 ohm was meant. An AC run of the whole amplifier at tt with that driver gave a driver
voltage gain near 7.6 dB instead of about 14 dB.
The resistor is now two halves of 12.5 squares each.

Common-mode stability factor far below one
------------------------------------------

The first run of the sparam bench at tt gave a common-mode mu of 0.008 near 6.3 GHz while
the differential mu stayed above one. Two causes met there. The input termination sat only
across the pins, so the common mode saw an almost lossless input, and the driver coil's
common-mode inductance is a quarter of its differential one, which put an undamped
common-mode resonance of the driver near 6.5 GHz. The termination is now two halves with
their midpoint on vss, and the damping resistor is two halves whose midpoint is bypassed to
vdd by a MIM capacitor. The output drains' common mode also reached the driver cascodes
through the shared vb_cas line, so the driver filters vb_cas locally with 1 kohm and 3.6 pF.
The next sparam run at tt gave a common-mode mu above 1.1.

Driver coil tuned high
----------------------

The driver coil was first sized at 2 nH a half from an estimate of the drain capacitance,
and an AC run of the whole amplifier at tt put the gain peak at 2.9 GHz. The node carries more capacitance than estimated (the
level-shift capacitors in series with the output gates), so the halves are now 3 nH.

Replica readback off by 6.6% for the auxiliary pair
---------------------------------------------------

The readout bench turns each replica voltage into a current with the datasheet's formula
and compares it with the simulated device current. Its first run at tt
(``signoff sim signoff/titra.toml readout --corner tt``) read the auxiliary pair 6.6% low and
the driver 4.4% high. Two causes added up. The thick-oxide pMOS mirrors at
l = 1 copied with a drain-voltage error of a few percent, because their outputs sit near
0.5 V while their diodes sit near 2 V. The auxiliary replica's drain also sat 90 mV below the
cascode source node it copies, and a device below threshold follows its drain voltage
strongly. Every pMOS mirror in the bias block now has l = 4, and the main and auxiliary
replica cascodes were widened until an operating point of the whole amplifier at tt put
their drains within 30 mV of the output stage's cascode source node.

Cascode bias feed starved at low supply and cold
------------------------------------------------

The thick-oxide cascode that protects the vb_cas feed has its gate on vdd. An operating point
of the bias block at ss with 1.62 V and -40 C showed it leaving the feed's thin device in triode, the feed current fell and vb_cas
dropped. The cascode is now 200 um wide, so it needs less gate drive and the thin device
keeps about 0.5 V across it.

Detector bench levels short of the judged range
-----------------------------------------------

The first detector bench drove eight fixed levels chosen for the typical gain. In the first
whole signoff run the gain spread from about 20 dB (ff, 1.62 V, 85 C) to 28 dB (ss, -40 C)
over the detector's conditions, so at most conditions the levels did not reach both 5 and 16 dBm at the load and
the measurement refused to judge. The bench now drives ten levels 3 dB apart, from -28 to
-1 dBm available, and the calibration interpolates its two points in amplitude.

Transmission gates too resistive at ss and low supply
-----------------------------------------------------

In standalone corner runs of the mux with standard-threshold devices its on-resistance
reached 80 kohm near 0.9 V at ss, 1.62 V and -40 C, where both devices are barely on. The gates use the kit's low-threshold
nfet_01v8_lvt and pfet_01v8_lvt, which the same runs put under 310 ohm over 0.1 to 1.4 V.

Detector gate bias from a divider
---------------------------------

A divider on vdd for the follower gates could not keep the sinks saturated at 1.62 V and
ss while staying within the gate rating at 1.98 V and ff. In standalone corner runs of the
detector the dropping sink added up to 0.6 dB of supply error. The gates are biased one
follower drop above a 0.36 V level made by a follower copy on a kit resistor, fed from a pMOS
mirror of the detector bias.

Follower gate above the planned 1.3 V at saturation
---------------------------------------------------

The plan put the detector follower gates under 1.3 V at saturation. With a 1:4 tap the gate
swings 1.7 V peak to peak at saturation, so a gate kept under 1.3 V would need a bias near
0.65 V, below the follower's own gate-source drop, and the sink would have no headroom. The
bias stays near 1 V, and the stress bench at tt and -40 C put the gate at 1.87 V against its
body, under the 1.98 V of every terminal pair. The stress bench judges it at every corner.

MIM multiplier ignored by the kit model
---------------------------------------

The kit's model of sky130_fd_pr__cap_mim_m3_1 takes ``mult`` only into its mismatch term,
so every capacitor written with ``mult=2`` simulated at half its stated value. The main
level-shift capacitors were 1.5 pF where 3 pF was meant, and the driver's cascode gate filter
1.8 pF where 3.6 pF was meant. signoff's LVS also multiplies only by ``m``. Every MIM
capacitor is now a unit of at most 30 x 30 um, the largest that the layout generator draws,
repeated with ``m`` on the kit device. The capacitance of each unit is 2 fF/um2 times
(w + 0.15 um)(l + 0.15 um) at tt.

With the level shift at its intended 3 pF, ``signoff sim signoff/titra.toml sweep`` at the
four corners on commit 7620e3c gave a gain of 26.6 dB and P1dB of 18.1 dBm at tt, and P1dB of
15.75 dBm at ff_hot, where the CI run of d23826e had given 16.61 dBm. The main pair now takes
a larger share of the driver swing than the auxiliary pair, so the auxiliary pair's rising
transconductance no longer balanced the main pair's compression. The next entry gives the
fix.

P1dB margin at fast and hot
---------------------------

The probe of the ff_hot sweep put most of the compression in the output stage, with the main
pair's large-signal transconductance falling faster than the auxiliary pair's rose. Per step,
the ff_hot sweep on commit 7620e3c split the gain loss at 16 dBm into 0.2 dB in the driver
and 0.9 dB in the output stage. Scratch ngspice runs of the sweep deck that ``signoff sim``
wrote on that commit, with one change at a time applied to a copy of its netlist, gave these
P1dB figures.

.. list-table::
   :header-rows: 1

   * - change
     - P1dB at ss_hot (dBm)
     - P1dB at ff_hot (dBm)
   * - none
     - 16.8
     - 15.7
   * - auxiliary bias doubled
     - 16.8
     - 15.7
   * - auxiliary pair 360 um
     - 18.2
     - 16.8
   * - auxiliary pair 480 um
     - not run
     - 17.3
   * - auxiliary pair 360 um and its level shift 3 pF
     - 18.9
     - 18.5

The auxiliary level shift is now 3 pF, like the main one, so the auxiliary gate swings a
little more than the main gate, and the auxiliary pair has 96 fingers of 5 um (480 um). The
driver coil was then retuned and the stage neutralized (next entries). On commit 9562b42,
``signoff sim signoff/titra.toml sweep --corner tt,ss_cold,ss_hot,ff_hot --samples 0`` gave
P1dB of 20.46, 20.40, 19.09 and 18.63 dBm, with AM-PM at most 3.5 degrees (ss_cold) and drain
efficiency at least 28.3% (ff_hot). ``make offset-gm`` repeats the comparison with the
auxiliary pair held off.

Driver coil tuned low after the level-shift change
--------------------------------------------------

The larger auxiliary level shift and wider auxiliary pair add gate load to the driver. An
ngspice run of the sparam deck that ``signoff sim`` wrote at tt from the working tree between
commits 7620e3c and 9562b42, on a fine grid (101 points from 1.5 to 3.5 GHz) and with the
auxiliary pair at 360 um and 3 pF, put the whole amplifier's gain peak at 2.32 GHz with 3 nH coil halves. With
2.5 nH halves it sits at 2.44 GHz, and the bench passives now use 2.5 nH.

Negative output conductance near 2 GHz
--------------------------------------

After the retune, ``signoff sim`` of the sparam bench on the working tree between commits
7620e3c and 9562b42 gave a differential mu of 0.994 at ss_cold and 2.0 GHz,
where the differential |S22| at the chip pins reached 1.006. Below the driver's resonance
the gate network is inductive, and the main and auxiliary pairs' gate-drain capacitance
feeds the cascode source node back through it, which gives that node a negative
conductance that the cascode carries to the drains. ngspice runs of that run's ss_cold deck,
each with one change applied to a copy of its netlist, gave mu
of 1.001 with the driver damping lowered from 600 to 450 ohm, 1.012 with cross-coupled
neutralization capacitors of 0.1 pF, 0.998 with 0.2 pF, and 0.879 with 0.4 pF. The stage now
carries 7 x 7 um neutralization capacitors from each cascode source node to the opposite main
gate, and the driver damping is 450 ohm. The sparam bench on commit 9562b42 gave a lowest mu
of 1.0106 (ss_cold, -40 C).

Main gate over its rating at saturation
---------------------------------------

With the main level shift at 3 pF, ``signoff sim`` of the stress bench on the working tree
between commits 7620e3c and 9562b42 put the main pair's
gate 2.017 V above its source at saturation drive at ss_cold and -40 C (ratio 1.019). The damping of 450 ohm lowers
the driver's swing at that drive, and the stress bench on commit 9562b42 gave 0.967 there.

Decoder outputs pushed past the rail
------------------------------------

Once the stress measurement rated the standard cells' transistors from the kit's SPICE,
``signoff sim`` of the stress bench at ff_hot on the same working tree gave 1.0006. The decoder output en1 dipped 1.7 mV below ground
while vdd sat at 1.98 V, because the auxiliary replica's sense node carried 62 mV of
second-harmonic ripple from vb_cas and coupled it through the transmission gate's overlap
capacitance. Each sense resistor now has a 1.8 pF bypass (3.6 ns on 2 kohm), and vb_aux has
1 pF. The stress bench on commit 9562b42 gave 0.99978 at ff_hot, where every device that
spans the 1.98 V rail sits at the rating by construction.

Sweep starting too close to compression
---------------------------------------

With the gain at ss_cold near 29 dB after the level-shift fix, the sweep at ss_cold on commit
7620e3c (the run named under the MIM multiplier) had its first step of -30 dBm give -1.05 dBm at the load, which is less than 20 dB below that corner's P1dB of
18.9 dBm, and the measurement refused to judge. The sweep now starts at -34 dBm.

One extracted device a finger
-----------------------------

Magic extracts the drawn output stage as one transistor a finger, 576 in all, where the
schematic has six devices. With that netlist the stage bench took 10.6 minutes of CPU at tt
where the schematic takes well under one, and every whole-amplifier bench would have slowed
by a similar factor. ``scripts/merge_fingers.py`` merges the parallel fingers of each
schematic device into one device with their finger count, and each diffusion net keeps the
sum of its fingers' extracted junction areas and perimeters. Every wiring capacitance of the
extraction stays, and signoff checks the merged netlist against the schematic and against
Magic's own capacitance before it is simulated. On one layout at tt the stage bench gave P1dB
of 21.02 dBm, drain efficiency of 44.6% and AM-PM of 2.6 degrees per finger
(``signoff sim`` of the stage bench with Magic's netlist, 638 s), and 20.96 dBm, 44.2% and
3.0 degrees merged (38 s).

Cascode drain-source capacitance makes the output conductance negative
-------------------------------------------------------------------------

The first ``signoff sim`` of the sparam bench with the extracted stage, on the working tree
between commits b11de28 and d8f5017 with the first drawn stage, gave a differential mu of 0.954
(ss_cold, 85 C) near 1.8 GHz, with the differential |S22| at the chip pins at 1.05. The drawn
cascodes carry about 190 fF from drain to source, mostly between their interleaved
first-metal fingers. A common-gate device whose source node holds capacitance presents a
negative conductance of about the square of the frequency times that drain-source capacitance
times the source node's capacitance, over its transconductance, and the cascode's own output
conductance is far smaller. ngspice runs of that run's decks, each with one change applied
to a copy of its netlist, gave mu of 1.008 to
1.031 with that capacitance removed, and these figures with the changes tried.

.. list-table::
   :header-rows: 1

   * - change
     - lowest mu over ss_cold, tt and ff_hot
   * - none
     - 0.954
   * - neutralization capacitors of 0.18 pF in place of 0.1 pF
     - 0.966
   * - 200 ohm between the cascode source nodes
     - 0.979
   * - cross-coupled capacitors of 0.19 pF from each drain to the other cascode source
     - 0.92 (common mode)
   * - 2 kohm across the drains
     - 0.996
   * - 1 kohm across the drains
     - 1.009

The stage now carries a 1 kohm differential resistor across its drains, in two halves of the
kit's generic poly. It takes about 8% of the output power. ngspice runs of the sweep decks
that ``signoff sim`` wrote from the same tree, without the load and with it added to a copy,
gave P1dB of 18.0 dBm at ff_hot and AM-PM of 5.5 degrees at ss_cold without it, against
17.5 dBm and 4.8 degrees with it.

Detector bench too long for CI
------------------------------

Once the detector mismatch row ran at both temperature ends, the detector bench ran 32 times
in CI at about 84 CPU s each (``signoff sim signoff/titra.toml detector --corner tt`` on
commit 7620e3c). Each run now holds its ten levels for 24 ns with a 4 ns window at a 20 ps
step, in place of 40 ns, 10 ns and 10 ps. On the same tree at tt the error rose by 0.016 to
0.022 dB at the four conditions (0.789 to 0.811 dB at the worst) and a run took 29 CPU s. A
40 ps step moved the error by 0.08 dB and 20 ns levels by 0.04 dB, so neither was taken.

Detector gate over its rating with high capacitors
--------------------------------------------------

The crossing run of fast transistors with high resistors and capacitors at 1.98 V, 3.6 V and
-40 C (``make crossings`` on the tree of commit 9562b42) put the detector followers' gates
2.061 V above their body at saturation drive (ratio 1.041). The tap divider's MIMs grow with
the capacitor corner while the follower gate does not, so the tap ratio rises, and at 3.6 V the
drains swing 6.9 V. The shunt capacitor of each tap is now 200 fF, which gives about 1:4.6.
The stress bench at that crossing gave 0.99978, with the decoder outputs on the 1.98 V rail as
the worst devices, and the detector bench's worst error over the four corners rose from 0.80
to 0.86 dB. A row's conditions cannot set the resistor and capacitor corner, and a corner in
signoff/titra.toml would run every row there, so the case is kept as the row
rated_voltage_passives_high of its own configuration, signoff/titra_crossing.toml.

P1dB short at fast and hot with both supplies low
-------------------------------------------------

The crossing of ff at 85 C with both supplies at their low ends (1.62 V and vdd_pa 3.0 V) gave
P1dB of 15.89 dBm on the drawn stage (``make crossings`` on commit 5f6378f), against the
specification's 16 dBm, and the detector bench could not reach 16 dBm at the load at that
condition of the ff_hot corner. ``signoff sim signoff/titra.toml sweep --corner ff_hot --at``
on commit d56cace put each low supply alone at about 1 dB below ff_hot's 17.5 dBm, 16.44 dBm at 1.62 V and
16.63 dBm at 3.0 V. The top detector level is now 2 dBm available, which reached 16.9 dBm
there in ``signoff sim signoff/titra.toml detector`` on the tree of commit d56cace. Gating the driver cascodes from vdd rather than from the filtered vb_cas, tried in ngspice
runs of the crossing's sweep deck and of the corners' sweep decks of ``signoff run`` on
commit 5f6378f with the change applied to a copy of the netlist, gave 13.0 dBm at the crossing and 10.6 dBm P1dB at ss_hot, because the driver's
thin devices then ran out of drain voltage. Per step, the crossing's sweep deck rerun unchanged put most of
the gain loss in the driver (0.58 dB at 15.3 dBm, against 0.26 dB in the output stage),
because at fast and hot the output stage's lower transconductance asks for more gate swing.
The driver now runs at 7 mA a side instead of 5 mA, and ``signoff run signoff/titra.toml`` on
commit cd750f6 gave 16.53 dBm at the crossing. The crossing is kept as the row p1db_low_supplies of
signoff/titra.toml.

Stress and readout drives left at an earlier compression point
--------------------------------------------------------------

The stress bench drove 2.6 dBm and the readout bench -3.4 dBm, both set from a typical input
compression point of -3.4 dBm of an earlier circuit. The driver damping, the larger level shift
and the drawn stage's capacitance have since lowered the gain, and the sweep at tt of
``signoff run signoff/titra.toml`` on commit 594388f gave P1dB of 19.99 dBm at a reference gain
of 21.70 dB, an input compression point of -0.71 dBm. The stress bench now drives the
saturation drive of 5.3 dBm and the readout bench -0.7 dBm. With the change on the tree of
commit 75a82f1, ``signoff sim signoff/titra.toml stress`` at the four corners gave a worst
rating ratio of 0.99971 (ff_hot, the decoder outputs on the 1.98 V rail), the same stress bench
of signoff/titra_crossing.toml gave 0.99971, and the readout bench at tt gave no error, with
the auxiliary current read back 2.96% from the simulated one.

Model sweep ending below the OFDM peaks
---------------------------------------

A first model fitted to the sweep bench's steps of the signoff run on commit 594388f, which end
at 1 dBm, put the -25 dB EVM point at ff_hot near -3 dBm average input. A frame's peaks lie
11.3 to 11.9 dB above its average, so they reach about 8.5 dBm, above the saturation drive of
5.3 dBm at which the plan ended the model's sweep. The model bench's sweep now runs to 9 dBm,
and the model refuses any amplitude above its top step. The stress bench driven at 9 dBm in a
copy (``signoff sim signoff/titra.toml stress`` at the four corners on the tree of commit
75a82f1) gave a worst rating ratio of 0.99969 at ff_hot and 0.950 at ss_cold, so the top steps
stay within the ratings.

Rapp curve alone missing P1dB at fast and hot
---------------------------------------------

With the sweep to 9 dBm, a Rapp curve whose small-signal gain was fitted with its other two
parameters gave a model P1dB 0.14 dB from the transistors' at tt and 0.39 dB at ff_hot, against
the specification's 0.5 dB (the model bench's deck run in ngspice at tt and ff_hot on the tree
of commit 75a82f1, with its netlists from ``signoff run`` on commit 594388f). The deep
saturation steps pulled the fitted small-signal gain 0.07 dB below the sweep's, and on ff_hot's
soft compression that moves P1dB by 0.4 dB. The model now takes its small-signal gain from the
sweep's own reference gain and adds a quadratic gain term for what the main and auxiliary pairs
leave below saturation, which gave 0.07 dB and 0.02 dB on the same sweeps. An AM-PM polynomial
of orders 2 to 4 left 0.73 deg of residual at tt, where the phase turns back above compression,
and the order 5 term brings it to 0.13 deg.

Logic bench passing with no checks run
--------------------------------------

The first logic testbench chose its test with a case statement on a string, which Icarus 13
cannot execute. The simulator printed its errors, exited with code 0, and the testbench
reported no failures without making any check. The testbench now chooses the test with an if
statement, and the bench fails on any error line from the simulator and on any run that reports
fewer checks than its test makes (672 for the codes, 13 for the reset).

Model bench and its fault too long for CI
-----------------------------------------

The first whole ``signoff run signoff/titra.toml`` with the model bench, on commit d3911bd,
took 1198 s of wall time on 8 cores, 687 s for the rows and 510 s for the planted faults,
which would have put the whole of CI near its 25 minute bound. Each model run took 226 CPU s
in ngspice and about 35 s in Python, and the model fault ran its four corners two at a time.
The search for each EVM target now shares one scan of the drive, which is also the
datasheet's EVM curve, and the bench's transient runs at a 10 ps step instead of 5 ps. Run on
the netlists of that run at tt and ff_hot, the 10 ps step took 110 CPU s and moved P1dB by
0.03 to 0.04 dB and the output power at -25 dB EVM by 0.03 dB. The whole run on commit 8b2bfbc
took 828 s, 568 s for the rows and 258 s for the faults.

Threaded BLAS in the EVM measurement
------------------------------------

An early version of the EVM measurement took its least-squares gain with numpy's ``vdot``,
which starts the threaded BLAS, and a single run of it spread over most of the machine's cores
while signoff runs one simulation a core. The measurement now forms its sums with elementwise
products, which stay on one thread, and ``benches/model.py`` sets ``OPENBLAS_NUM_THREADS`` to 1, where
the environment leaves it unset, before numpy is loaded, so that the fit's small solves stay on
one thread as well.

Cascode gates not an AC ground as drawn
---------------------------------------

The first drawn stage reached each side's 120 cascode gates through two 1 um metal-1 rails
about 230 um long, with the vb_cas decoupling beyond the last group. Because the extraction
is capacitance only, no bench saw the rails. The case before the fix was run on commit
991101f: ``signoff sim signoff/titra.toml sparam --corner ss_cold``, then the deck of its
-40 C run copied with its ``.spiceinit``, the cascode gates of each side moved to a node of
their own behind 7.9 ohm and 0.15 nH from vb_cas, and the copy run with ``ngspice -b``. The
figures below and in the next tables are computed from each run's ``sparam.raw`` with
``titra/sparam.py``, the in-band mu being the lowest of the values at 2.400, 2.45 and
2.4835 GHz.

.. list-table::
   :header-rows: 1

   * - case, ss_cold at -40 C
     - differential mu
     - common-mode mu
     - in-band mu, differential and common mode
     - gain at 2.45 GHz
   * - commit 991101f as signed off
     - 1.009 at 10 GHz
     - 1.013 at 4.0 GHz
     - 1.157, 1.075
     - 23.58 dB
   * - the same with the rails' estimate
     - 0.952 at 7.1 GHz
     - 0.934 at 4.2 GHz
     - 1.065, 1.045
     - 24.11 dB

Each group of 30 cascodes now has its gate rails joined on a four-metal plate beyond the
output bus, and one 29 um decoupling unit beside it. Each group's gate and each side's
decoupling return are ports of the stage, and ``titra_cascode_gate`` in the top level joins
them with the R and L of the straps between groups, the p and n joint beyond the load
column, the bias feed and the returns, each value computed in a comment from the drawn
geometry. The first layout of this kind placed the units' bottom-plate strips outward on one
bar that returned to the vss spines, about 0.4 ohm and 0.1 nH a side. On the working tree
before commit 61a56e7 its sparam at ss_cold (``signoff sim signoff/titra.toml sparam --corner
ss_cold``) gave a differential mu of 0.935 and a common-mode mu of 0.887, both at 10 GHz.
ngspice runs of copies of that deck found three causes.

* Any inductance between a decoupling unit and the main sources leaves the gate inductive
  above the unit's series resonance. A return of 25 pH still gave 0.997 at 10 GHz, and 15 pH
  gave 1.006.
* With all 13.5 pF of the new decoupling tied to vss, the common-mode mu fell to 0.97 near
  4 GHz even with ideal straps, where 5 pF gave 1.02 and none gave 1.16. A hard common-mode
  ground on the gates strengthens the cascodes' common-mode resonance, and the floating
  midpoint of the stabilizing load does not damp it.
* The kit's thick-oxide model uses ``rbodymod = 1``, whose body resistors do not scale with
  the device. Splitting the cascode into four instances of 30 fingers, as drawn, lowered the
  differential mu at 10 GHz from 1.005 to 0.983 with ideal straps, because the one large
  instance had four times the body resistance and its damping.

The fix has three parts. The units are turned so that their strips face the stage and sit
on one metal-3 bar, and five links in the gaps between the gate plates take the bar under
the output bus to metal-4 pads just above the cascode source strap, about 0.05 ohm and 20 pH
a side to the vss band. The gates reach each unit's top plate on metal 5 over the strip. The
stabilizing load's midpoint is bypassed to vss by 1.3 pF, so that its halves also damp the
common mode. Two damping halves of 100 ohm and 0.2 pF run from each drain to that midpoint.
They take about 4% of the load's conductance at 2.45 GHz and about five times that at
10 GHz. In copies of the deck with the first returns, gate resistors of 5 to 30 ohm,
damping resistance of 1.5 to 6 ohm in the returns, smaller units, and a joint between the p
and n gates at every group each left one mode below one, and neutralization of 0.05 to
0.16 pF in place of 0.1 pF moved the differential mu by less than 0.01.

The runs on the tree of commit 61a56e7 were ``signoff sim signoff/titra.toml sparam kick``
at every corner and the copy of its ss_cold deck at -40 C with every R and L of
``titra_cascode_gate`` doubled.

.. list-table::
   :header-rows: 1

   * - case, ss_cold at -40 C
     - differential mu
     - common-mode mu
     - in-band mu, differential and common mode
     - gain at 2.45 GHz
   * - the strap network as estimated
     - 1.056 at 10 GHz
     - 1.056 at 10 GHz
     - 1.153, 1.133
     - 23.349 dB
   * - twice the estimate
     - 1.035 at 10 GHz
     - 1.030 at 10 GHz
     - 1.125, 1.131
     - 23.353 dB

Over every corner at both temperatures the lowest mu was 1.052 (ss_cold at 85 C) and the
largest kick ratio 4.3e-6. The damping halves cost output power. In ``signoff sim
signoff/titra.toml sweep --corner ss_cold,ff_hot --samples 0`` and the same at ff_hot with
vdd 1.62 V and vdd_pa 3.0 V, on the same tree, P1dB was 19.78 dBm at ss_cold, 17.90 dBm at
ff_hot and 16.23 dBm at the low-supply crossing, against 20.07, 18.31 and 16.53 dBm before,
and drain efficiency at ff_hot fell from 25.6% to 23.5%. AM-PM at ss_cold went from 4.33 to
3.98 degrees.

What an ideal chip ground hides
-------------------------------

Every bench ties the chip's vss pin to the bench ground. The copy of the ss_cold deck at
-40 C from the runs above was run again with the vss pin of both amplifiers reached through
bond wires of 1 nH and 0.1 ohm each, eight in parallel and then four, with no coupling between
wires. The differential mu did not move, since the differential current returns within the
chip. The common-mode mu fell to 0.38 with eight wires and 0.22 with four, both near
5.3 GHz, where the common-mode |S22| reached 1.96 and 2.86. The common mode of the drains
returns through the package ground to the transformer's centre-tap bypass on the board, so
the ground inductance sits inside the common-mode loop. A packaged part needs its common-mode
loop closed on the chip, with bypass from the supply taps to the chip's vss and a
common-mode damping path, before its ground is modelled in the benches. This run does not
gate CI.

Output stage AM-PM at slow and cold
-----------------------------------

The sweep splits the AM-PM at the driver drains. On commit 991101f (``signoff sim
signoff/titra.toml sweep --corner ss_cold``) the output stage moved 6.86 degrees at ss_cold
and the driver 2.53 degrees the other way, so the whole amplifier's 4.33 degrees rested on a
cancellation. At that corner's compression the drains swing to within 0.73 V of vss while the
cascode gate rests at 2.21 V, so the cascodes leave saturation over the drain troughs and pull
the cascode source node down to 0.22 V.

The budget set before the driver's retune keeps the output stage within 6 degrees alone at
every corner, aiming at 4.5, and the driver within 1.5 degrees either way. Lifting the
cascode node through a higher vb_cas was the first lever tried, and it made the stage worse.
ngspice runs of copies of that sweep deck, each with only the bias block changed, gave these
figures.

.. list-table::
   :header-rows: 1

   * - vb_cas at ss_cold
     - stage AM-PM at ss_cold
     - P1dB at ff, 85 C, vdd 1.62 V and vdd_pa 3.0 V
   * - 0.25 V higher
     - 9.54 deg
     - 17.08 dBm
   * - 0.13 V higher
     - 8.47 deg
     - not run
   * - as signed off
     - 6.86 deg
     - 16.53 dBm
   * - 0.13 V lower
     - 5.23 deg
     - 15.64 dBm
   * - 0.25 V lower
     - 3.90 deg
     - not run

A higher gate pushes the cascodes further into triode and does not lift their source node at
compression, because the drain troughs set it there. A fixed resistive drop moves vb_cas by
the same amount at every corner, so lowering it for ss_cold also lowered the low-supply P1dB
below its row. The cascode bias is now one thick-oxide diode of 6 x 2 um on the feed current
with no resistor, running at about 1 V of overdrive. That overdrive falls with the higher
mobility at cold, so vb_cas sits at 1.96 V at ss_cold, 2.16 V at tt, 2.28 V at ss_hot,
2.42 V at ff_hot and 2.20 V at ff_hot with both supplies low, against 2.22, 2.25, 2.35, 2.36
and 2.08 V before (operating points of the sweep decks on commit 9e6992f).

With the cascode gate network, the drawn driver and the retuned coil, ``signoff sim
signoff/titra.toml sweep --corner tt,ss_cold,ss_hot,ff_hot --samples 0`` on the tree of
commit 363e9ce gave these figures, and the same at ff_hot with vdd 1.62 V and vdd_pa 3.0 V
gave P1dB of 16.51 dBm.

.. list-table::
   :header-rows: 1

   * - corner
     - stage AM-PM
     - driver AM-PM
     - whole AM-PM
     - driver gain drop
     - P1dB
   * - tt
     - 3.46 deg
     - 0.62 deg
     - 2.88 deg
     - 0.79 dB
     - 19.13 dBm
   * - ss_cold
     - 3.62 deg
     - 0.50 deg
     - 3.13 deg
     - 0.79 dB
     - 17.78 dBm
   * - ss_hot
     - 2.87 deg
     - 0.96 deg
     - 1.91 deg
     - 0.77 dB
     - 17.72 dBm
   * - ff_hot
     - 2.29 deg
     - 0.51 deg
     - 1.77 deg
     - 0.44 dB
     - 17.72 dBm

The rows ampm_stage and ampm_driver hold the budget at every corner. The lower vb_cas at
ss_cold costs P1dB there, 17.78 dBm against 20.07 dBm before. The driver's own gain drop at
the whole amplifier's P1dB stays at 0.44 to 0.79 dB, short of the 0.3 dB aimed at, since
centring the coil leaves the driver's current swing for a given drain swing unchanged. A
larger driver current is the lever left, and it moves the bias ratios that the readout's K
factors carry.

Driver coil retuned on both drawn blocks
----------------------------------------

With both blocks drawn and the top level's gate wire carrying its 0.15 nH, the two-port gain
peaked at 2.39 GHz at tt with 1.7 nH coil halves, and the in-band ripple reached 0.65 dB at
ss_cold at 85 C (``signoff sim signoff/titra.toml sparam`` on the working tree after commit
2ea7893). The coil halves are now 1.58 nH. On commit 363e9ce the peak lay at 2.443 GHz at
tt and the ripple was at most 0.17 dB (ss_hot), in the sparam run of ``signoff sim
signoff/titra.toml sparam kick`` on that tree. The driver bench runs through the same gate
wire, so its own peak lies at 2.434 to 2.477 GHz over the corners.

The neutralization was checked again on that tree with copies of its tt sparam deck. Units
of 5 to 9 um, 0.05 to 0.16 pF against the 0.1 pF drawn, moved the lowest mu by less than
0.005 and the gain at 2.45 GHz from 22.63 to 22.83 dB, with the in-band differential mu
rising from 1.087 to 1.114 as the capacitance grows. It stays at 0.1 pF.

Driver coil 5% off its value
----------------------------

The budget holds the driver's own AM-PM within 1.5 degrees either way with the coil 5% above
and below its value. On the tree of commit 363e9ce with only the coil halves changed, ``signoff
sim signoff/titra.toml sweep --corner tt,ss_cold,ss_hot,ff_hot --samples 0`` and ``signoff sim
signoff/titra.toml sparam --samples 0`` gave these figures. These runs stay outside CI.

.. list-table::
   :header-rows: 1

   * - coil halves
     - driver AM-PM over the corners
     - stage AM-PM over the corners
     - lowest P1dB
     - gain peak at tt
     - largest ripple
   * - 1.501 nH, 5% low
     - 0.27 to 0.57 deg
     - 2.08 to 3.33 deg
     - 17.65 dBm
     - 2.487 GHz
     - 0.33 dB
   * - 1.58 nH, as built
     - 0.50 to 0.96 deg
     - 2.29 to 3.62 deg
     - 17.72 dBm
     - 2.443 GHz
     - 0.17 dB
   * - 1.659 nH, 5% high
     - 0.69 to 1.33 deg
     - 2.50 to 3.94 deg
     - 17.73 dBm
     - 2.404 GHz
     - 0.48 dB

The driver stays within its AM-PM budget over the coil's tolerance. The gain peak does not:
a coil 5% low puts it at 2.487 GHz, above the channels, and 5% high leaves 0.02 dB of
ripple margin at ss_hot, so the coil's tolerance must be held to about 4% for the gain_peak
and gain_ripple rows. The 1.58 nH row comes from the runs under "Output stage AM-PM at slow
and cold" and "Driver coil retuned on both drawn blocks".

CI over its time with the drawn driver
--------------------------------------

The clean-clone ``.ci/run`` of commit b6cefde took 29.2 minutes of wall time on 8 cores,
against 25. The cascode gate network, the damping halves and the drawn driver's extraction
made every transient bench slower, and its readout run alone took 562 s, so the four
configurations run one after another left cores idle through the whole amplifier's last
benches and its fault runs. ``make test`` now starts the four configurations side by side and
prints each log once all have ended. The clean-clone run of commit ce79aa6 took 24.6 minutes.

Fault patch left behind by a bias change
----------------------------------------

After the cascode bias diode changed, ``tests/faults/main_bias_half.patch`` applied to
``cells/titra_bias.spice`` only with fuzz, because its context held the lines that changed, and
``git apply --check`` refused it. The patch is now written against the present file, as are the
two layout patches, whose hunks had moved by about 40 lines when the drawing procedures went to
``layout/drawing.tcl``. Each planted fault was caught in the clean-clone run of ce79aa6.

Driver gain drop at the whole amplifier's compression
-----------------------------------------------------

The plan aims for the driver's own gain to fall by no more than 0.3 dB from the reference steps
to the whole amplifier's P1dB, so that the offset-gm stage sets the compression. On commit
1b3b4a3, ``signoff sim signoff/titra.toml sweep --corner tt,ss_cold,ss_hot,ff_hot --samples 0``
gave 0.79, 0.79, 0.77 and 0.44 dB at tt, ss_cold, ss_hot and ff_hot.

Copies of those sweep decks that also saved the driver's gates and its common-source drain node
split the drop by section. From the source to the driver gates the gain moves by less than
0.02 dB, so the input network takes no part, and the whole drop lies between the gates and
the drains. At ss_cold the cascode source sits at 0.42 V with no signal,
because the thick-oxide cascode needs 1.54 V of gate-source voltage on vb_cas at 1.96 V, and it
swings down to about 0.27 V at P1dB, which puts the common-source pair in triode over its gate peaks.
The driver drains swing down to 1.2 V from the 1.8 V centre tap, so the cascode and the pair
share about 1.2 V at the trough. At ff_hot the cascode source rests at 0.84 V and the drop of
0.44 dB comes from the pair's own transconductance.

Each attempt below changed only the copies of the sweep decks, at the four corners.

.. list-table::
   :header-rows: 1

   * - attempt
     - driver gain drop
     - lowest P1dB
     - largest driver AM-PM
   * - as built
     - 0.44 to 0.79 dB
     - 17.72 dBm
     - 0.96 deg
   * - driver cascode gates on vdd
     - 0.52 to 1.29 dB (ss_hot did not compress)
     - 16.19 dBm, and 12.51 dBm at ff_hot with both supplies low
     - 0.83 deg
   * - driver current 40% higher (xmpd 392 um), tt and slow corners
     - 0.83 to 0.97 dB
     - 17.27 dBm
     - 0.72 deg
   * - driver cascode gates on an ideal 2.3 V
     - 0.45 to 0.75 dB
     - 17.65 dBm
     - 0.95 deg
   * - driver cascode gates on an ideal 2.6 V
     - 0.42 to 0.68 dB
     - 17.83 dBm
     - 0.66 deg
   * - driver cascodes twice as wide (240 um)
     - 0.41 to 0.68 dB
     - 17.85 dBm
     - 1.04 deg
   * - cascodes twice as wide and 40% more current
     - 0.34 to 0.58 dB
     - 18.19 dBm
     - 1.09 deg

No attempt reaches 0.3 dB at every corner. A lower cascode gate takes the pair further into
triode, and a higher one moves the squeeze to the cascode at the drain trough. More current
without a wider cascode lowers the cascode source further at the slow corners. The best case
adds 1.3 to 1.6 dB of small-signal gain and about 10 mW of quiescent power for 0.1 to 0.25 dB
less drop, and it leaves the driver's AM-PM within 0.4 deg of its budget before the coil
tolerance is added. The drop is bounded by the 1.2 V that the drain trough leaves two stacked
devices, so the next step would be a higher drain supply or less drain swing for the output
stage's drive, which the plan does not hold. The driver stays as built, and the README gives
the drop at every corner from each whole run.

Reference pin without headroom
------------------------------

The reference entered through a pMOS diode of w = 40 and l = 4 from vdd, whose drain was the
iref pin. At ss, 1.62 V and -40 C that diode needs 1.49 V, which leaves the pin near 0.13 V,
and the benches sank the 50 uA with an ideal source that hid it. The design review ("Review
of the bias generator and test path", B1) found that a kit nMOS sink left the pin at 0.165 V
and delivered 39.8 uA, so the main pair ran 24% low.

A system sink is a kit nfet_01v8 mirror of w = 4 and l = 1 whose diode its owner feeds with
50 uA. Swept alone at ss_cold outside CI, it delivers 49.5 uA with its output at 0.77 V and
50.5 uA at 1.1 V, so the 1% row asks for more than the 0.4 V floor: the pin must sit near the
sink diode's own 0.88 to 0.92 V. Any pMOS diode at the pin follows vdd and moves the other way
from its threshold, so the pin would move by 0.6 V over the corners. The pin is now the drain
of a bank copy, xmpref, and a small amplifier (a 3 uA nMOS pair with lvt loads) drives the
bank gate so that the pin rests on a copy of the sink diode fed from vdd through a resistor.
All of the pin current flows through xmpref, and the amplifier and its level need no bank
current to start. A Miller capacitor across xmpref, 7 pF in this repair and 8.7 pF since the
entry on the reference loop, keeps the loop below the pole that
the bank's gates make with xmpref, which with a 3.6 pF capacitor and a 12 uA tail peaked the
bank gate's response to vdd by 22% near 3 MHz (AC runs of copies of the pushing deck at
ss_cold). The bank is lvt at l = 1 and 5 uA/um, so the gate keeps 0.5 to 1.0 V below vdd
and the bank holds about 12 pF of gate where the l = 4 bank held about 20 pF.

In the clean-clone CI run of commit bb0ec55 the pin rests at 0.92 V at ss_cold, 0.91 V at
ss_hot, 0.96 V at tt and 1.01 V at ff_hot, and the sink delivers 50.00, 49.97, 50.15 and
50.35 uA. The copies' drains sit about 0.4 V below the pin, which lifts every copy by 3.8% over
xmpref at tt (an operating point of a copy of the quiescent deck), so the reference sense copy xmpr is narrowed by that much.

One-finger bias diodes and replicas
-----------------------------------

Each bias diode and each replica was one finger of 5 x 0.15 um. The review (B2) found the
auxiliary current spread from -14% to +34% over four mismatch draws at ss_cold, and the main
pair read 9% low through its replica in one draw. Each diode and replica now has ten fingers
at the density of the device it copies, twenty for the auxiliary replica, which below
threshold moves 3% for each millivolt of offset. The mirror ratios to the sense resistors are
kept, so the K factors stay at 720, 48 and 200.

Ten fingers at the main and driver densities carry 2.5 and 3.5 mA, in the diodes from vdd
and again in the replicas from vdd_pa, so the quiescent power at tt rose from 158.7 mW in the
release run of commit 86e1153 to 189.8 mW in the clean-clone CI run of commit bb0ec55, against
the 200 mW limit. In that run's four draws at ss_cold the main current of one side spread
from 15.68 to 16.93 mA against 16.71 mA without mismatch, the auxiliary from 0.885 to
1.053 mA against 0.979 mA, and the driver from 5.53 to 5.85 mA against 5.84 mA. The bench's
own sink, itself a pair of kit devices with mismatch, delivered 47.8 to 49.4 uA in those
draws, which is most of the low side of each spread.

Readout mirrors
---------------

The thick pMOS mirrors that fold the replica currents onto the sense resistors were W/L of 20,
and at ff, 85 C, vdd 1.98 V and vdd_pa 3.0 V the replica cascodes fell into triode under them
(review, B4). At W/L of 80 for each 250 to 350 uA, with the main and driver diodes ten times
that for their 10:1 ratio, they need about 1.3 V, but at l = 1 their outputs, whose drains sit
near 0.5 V, read 6 to 8% high against diodes at 1.3 to 1.5 V (operating points of copies of
the quiescent deck at tt). Each output now has a pMOS
cascode gated two diode drops below vdd_pa, so the output sees its diode's drain voltage.
With the cascodes' bodies on vdd_pa that stack needs more than 3.0 V at ss_cold, and the main
mirror read 2.2% low there in the same kind of operating point, so each cascode and the lower diode of the stack sit in their own
wells. The auxiliary and main replica cascodes were also set to the density of the stage's
cascodes, because the auxiliary replica's drain sat 64 mV above the stage's and read 4.9%
high.

In the CI run of commit bb0ec55 the readout at tt gave current errors of 0.66 to 0.77%, and
at ff_hot with vdd 1.98 V and vdd_pa 3.0 V no error and at most 2.0%.

The readout under four mismatch draws at ss_cold was run three times. With the mirrors
uncascoded at l = 1, one draw read the main current 5.35% off. With the cascoded mirrors, two
draws failed: one read the main and driver currents 6.9% and 6.4% off together, which points
at the reference branch that both share, and one read the auxiliary current 6.5% off. With
the sense resistors taken from 1 x 5.2 um to 4 x 20.8 um and the auxiliary replica to twenty
fingers, the first of those draws fell to 3.4% and 4.9%, but the second still read 6.5%. An
operating point of that draw showed the auxiliary replica 3.0% over its devices, its mirror
1% high, and the bench's own sink delivering 2.7% less than 50 uA, which the bench had
divided by as if it were exact. A tester knows the current that it sinks, so the readout
bench now reads I_ref from the sink's meter. The fourth run, repeated in the CI run of
commit bb0ec55, gave no error in any draw, with at most 4.6% on the auxiliary current.

Supply pushing through the level shift
--------------------------------------

The pushing bench puts a 10 mV tone at 10 MHz on vdd through the bench supply's wiring with
the amplifier 10 dB below the typical input compression point. Before the repair it read
-38.0 dBc at ss_cold. The review (B3) traced the path to the level shift: the driver drains
rest on vdd through the coil's centre tap, and each 3 pF level-shift capacitor carries their
ripple onto the main and auxiliary gates above the corner that it makes with its gate feed.

AC runs from vdd on a copy of the pushing deck at ss_cold, with the reference amplifier in
place and the old 2.3 kohm feeds, gave 0.54 V/V on the main gates at 10 MHz, rising to 0.76
V/V above 30 MHz, 0.10 V/V on vb_main, 0.16 V/V on vb_aux and 0.08 V/V on vb_cas, which had
moved 0.44 V/V while its feed copy sat at l = 0.15 under a cascode gated from vdd. The
envelope of the driver's output moved by 0.23% in the transient against 2.5% at the load, so
the modulation is made in the output stage by its gate bias, not by the driver.

The gate feeds are now 0.8 kohm, which moves the coupling corner from about 23 MHz to about
66 MHz, and the auxiliary diode is ten fingers at 100 uA, about 300 ohm. With feeds 3 and 5
times wider in copies of the stage netlist, at the bench's first drive of -10.7 dBm, the
bench read -43.7 and -45.6 dBc at ss_cold against -38.9 dBc with the old feeds, but
the carrier fell 1.3 and 2.4 dB because the feeds load the driver's tank, and the driver's
gain at ff_hot fell to 8.2 dB against its 9 dB row. The driver's damping halves therefore
went from 450 to 690 ohm differential, which loads the tank with the new feeds as before,
and the coil from 1.58 to 1.60 nH a half, which brought the driver's gain peak at ff_hot back
from 2.492 GHz into the channels.

The first layout with the shorter feeds failed DRC, because the metal-1 runs from the feeds
to the vb_main and vb_aux lines ended at the edge of their vias. They now run 0.45 um past
each via, and DRC and LVS pass. The bench then read -43.3 dBc at ss_cold. The same deck
copied with the tone at 20 MHz read
-39.1 dBc, and at 1 MHz, over the last two of three tone periods, -62.6 dBc, both outside CI
and without a row. In the clean-clone CI run of commit bb0ec55 the bench read -44.8, -43.3,
-44.0 and -47.8 dBc at tt, ss_cold, ss_hot and ff_hot, so the aim of -45 dBc is reached only
at ff_hot.

The bias time constants that the power-down mode starts from are these. The gate feeds with
the 3 pF level shift give about 2.5 ns. The auxiliary diode with its 1 pF and the feeds' share
of the level shift give a few ns. vb_cas sits on a diode of about 4 kohm with about 14 pF of
decoupling at the cascode groups, about 55 ns. The reference loop is 0.33 to 0.60 MHz wide
(the entry on the reference loop gives it at each corner), and its tail of 2.1 to 4.0 uA slews
the 12 pF bank gate and the 8.7 pF Miller capacitor at about 0.1 to 0.2 V/us, so coming out
of power-down the bank gate needs a turn-on path of its own.

Supply pushing from 10 to 80 MHz
--------------------------------

The review ("Review of the repaired bias generator", G2) found the pushing row met only at its
one tone of 10 MHz, with the sideband rising to -36.5 dBc at 40 MHz at ss_cold. The bench now
puts four tones of 10 mV peak on vdd in one run, at 11, 20, 42.5 and 82 MHz. They stand off
the round values so that no tone's second harmonic, and no sum or difference of two tones,
falls within 2 MHz of a tone, and the measurement fits those products beside the tones over
the 200 ns window. The row takes the worst of the first three tones, and the 82 MHz figure is
printed as ``sideband_82mhz_dbc`` without a row. On copies of the ss_cold deck of ``signoff
sim signoff/titra.toml pushing --corner ss_cold`` on commit 890c218, the four tones in one run
read -42.7, -39.2, -36.4 and -35.5 dBc, within 0.6 dB of the single tones at 10, 20, 40 and
80 MHz that the review gives, and ngspice took 105 CPU s, against 110 CPU s for the whole single-tone run.

AC runs from vdd on a copy of the same deck locate the path. The driver drains rest on vdd
through the coil's centre tap and carry the whole tone. Each 3 pF level-shift capacitor
passes it to its gate against the 0.8 kohm feed and the bias node behind it, and the two
auxiliary feeds return their current into the 300 ohm auxiliary diode, which lifts vb_aux
itself. The pMOS bank gate follows vdd within 1%, so the bank adds little.

.. list-table::
   :header-rows: 1

   * - node, V/V of the vdd tone
     - 10 MHz
     - 20 MHz
     - 40 MHz
     - 80 MHz
   * - driver drains
     - 0.997
     - 0.996
     - 0.994
     - 0.983
   * - main gates, as built
     - 0.23
     - 0.40
     - 0.59
     - 0.71
   * - auxiliary gates, as built
     - 0.35
     - 0.56
     - 0.70
     - 0.74
   * - vb_aux, as built
     - 0.17
     - 0.27
     - 0.33
     - 0.35
   * - vb_main, as built
     - 0.04
     - 0.06
     - 0.08
     - 0.09
   * - vb_cas, as built
     - 0.06
     - 0.07
     - 0.08
     - 0.10
   * - main gates, with the fix
     - 0.10
     - 0.17
     - 0.27
     - 0.44
   * - auxiliary gates, with the fix
     - 0.10
     - 0.15
     - 0.26
     - 0.44
   * - vb_aux, with the fix
     - 0.06
     - 0.06
     - 0.06
     - 0.05

A passive network of resistors and capacitors cannot give the gates' common mode at 100 MHz a
lower impedance than their differential mode at 2.45 GHz, so any feed low enough for the tone
also loads the driver's tank. The trials therefore traded feed resistance against the tank's
other load, the driver's 690 ohm damping halves, all with 100 pF on vb_aux and vb_main. Each
row is one transient run of a copy of the ss_cold deck of commit 890c218 with the four tones,
measured by ``titra.pushing`` of commit adb5b40.

.. list-table::
   :header-rows: 1

   * - trial
     - carrier
     - 11 MHz
     - 20 MHz
     - 42.5 MHz
     - 82 MHz
   * - as built, 0.8 kohm feeds and damping halves
     - 1.349 V
     - -42.7 dBc
     - -39.2 dBc
     - -36.4 dBc
     - -35.5 dBc
   * - 400 ohm feeds, damping halves kept
     - 1.096 V
     - -49.6 dBc
     - -45.7 dBc
     - -40.9 dBc
     - -37.6 dBc
   * - 270 ohm feeds, damping halves doubled to 1.38 kohm
     - 1.065 V
     - -51.7 dBc
     - -48.3 dBc
     - -43.4 dBc
     - -39.5 dBc
   * - 270 ohm feeds, no damping halves
     - 1.260 V
     - -51.8 dBc
     - -48.4 dBc
     - -43.5 dBc
     - -39.6 dBc
   * - 200 ohm feeds, no damping halves
     - 1.036 V
     - -53.0 dBc
     - -50.0 dBc
     - -45.4 dBc
     - -41.1 dBc

The gate feeds are now 3 um wide, about 270 ohm, the driver's damping halves and their
midpoint capacitor are gone, and vb_aux and vb_main each carry 100 pF of MIM in 55 units of
30 x 30 um. The feeds load the tank about as the damping halves did, and through the level
shift they also damp the coil's common-mode resonance near 6.5 GHz, which the halves were
there for. The carrier falls 0.6 dB at ss_cold. The 200 ohm feeds reach the aim at 40 MHz but
cost 2.3 dB of carrier. The bias time constants become about 1 ns for the gate feeds, about
30 ns for vb_aux on its diode and about 4 ns for vb_main. The driver keeps its vdd port with
nothing on it, so that the level above is unchanged.

On commit 5b2b2fa, with the 1.63 nH coil, ``signoff sim signoff/titra.toml pushing --corner
CORNER`` gave these sidebands. The row holds at every corner by 1.5 dB or more, and the aim of
-45 dBc at 42.5 MHz is missed at ss_cold and ss_hot. At 82 MHz only ff_hot and tt reach the
aim of -42 dBc.

.. list-table::
   :header-rows: 1

   * - corner
     - carrier
     - 11 MHz
     - 20 MHz
     - 42.5 MHz
     - 82 MHz
   * - tt
     - 1.083 V
     - -53.6 dBc
     - -50.5 dBc
     - -46.1 dBc
     - -42.1 dBc
   * - ss_cold
     - 1.261 V
     - -51.6 dBc
     - -48.2 dBc
     - -43.5 dBc
     - -39.6 dBc
   * - ss_hot
     - 1.016 V
     - -52.9 dBc
     - -49.5 dBc
     - -44.9 dBc
     - -41.0 dBc
   * - ff_hot
     - 0.791 V
     - -56.9 dBc
     - -54.2 dBc
     - -50.6 dBc
     - -46.5 dBc

The bench took 124 CPU s at tt. On the same commit, ``signoff run
signoff/titra_driver.toml`` and ``signoff run signoff/titra_output_stage.toml`` passed, with
DRC and LVS of both drawn blocks, driver_gain 9.72 dB at worst (ff_hot, 85 C) and driver_peak
2.480 GHz at worst (ff_hot, -40 C). At every corner with ``--samples 0``, the sweep gave
P1dB of 17.88 dBm at worst (ss_hot), 16.88 dBm at ff_hot with the low supplies, AM-PM of
3.32 deg, ampm_stage of 3.84 deg (both ss_cold), ampm_driver of 0.70 deg (ss_hot) and drain
efficiency of 23.4% (ff_hot). The S-parameter bench gave mu of 1.053 at worst (ss, 85 C),
ripple of at most 0.20 dB and the gain peak at 2.418 to 2.457 GHz, and the kick at tt and
ff_hot a ring ratio of 4.2e-6 at worst.

The stress bench at ff_hot on the same commit reads 1.0096 at 85 C and 1.0031 at -40 C, on
the drain-source voltage of the bias generator's main replica xmrm, 1.999 V of 1.98 V. A copy
of the 85 C deck with the feeds, the damping halves and the bias capacitors as they were on
commit 890c218 reads 1.0103 on the same device, so the excess comes with the gated replicas
merged from main, not with this change, and it is left to them.

Reference loop stability and start-up
-------------------------------------

The reference amplifier and xmpref form a feedback loop, and until the loop bench nothing in
CI showed its stability or its start, because the quiescent bench starts from the operating
point. The bench (``benches/loop.py``, bench ``loop``) runs the whole amplifier through
``benches/amplifier.inc`` with the kit sink and 10 pF on the iref pin. For the AC run it breaks
the loop in a copy of the netlist: the gate of xmsense moves onto a test node that 1 GH joins to
iref, so the operating point stays closed, and 1 F drives that node from a 1 V AC source. The
loop gain is minus v(iref) over the test node's voltage, and ``titra/loop.py`` reads the unity
frequency and the phase margin from it. For the start, the bench takes the operating point,
then ramps vdd, both vdd_pa feeds, the sink's supply and the sink's 50 uA feed together from
zero in 100 ns and in 1 ms, each in a transient from zero (``uic``), 30 us long after the fast
ramp and 50 us past the end of the slow one. The settling time is when the pin current enters
1% of its operating-point value for good, and each row judges the larger error of the pin and
main-device currents at the end of its run. A current that has not stayed within 1% for 10 us
at the end fails the run.

``signoff sim signoff/titra.toml loop --corner C`` on commit 77fb630 gave these figures. The
tail currents come from operating points of copies of the loop deck. The bench took 13.4 s of
CPU at tt.

.. list-table::
   :header-rows: 1

   * - corner
     - tail (uA)
     - loop width (MHz)
     - phase margin (deg)
     - pin settles, 100 ns ramp (us)
     - main current settles, 100 ns ramp (us)
     - largest error, 100 ns ramp (%)
   * - tt
     - 2.93
     - 0.478
     - 66.2
     - 1.22
     - 2.17
     - 0.0011
   * - ss_cold
     - 2.09
     - 0.374
     - 73.9
     - 3.20
     - 4.47
     - 0.0008
   * - ss_hot
     - 2.46
     - 0.327
     - 71.8
     - 2.21
     - 3.44
     - 0.0003
   * - ff_hot
     - 4.00
     - 0.602
     - 57.1
     - 0.40
     - 1.36
     - 0.0007

The loop gain is 62 to 66 dB at low frequency. After the 1 ms ramp the pin current follows the
sink's feed and enters 1% at 990 us at every corner, when the feed does, and the main current
follows 1.8 to 2.7 us later. Every error at the end of a slow run is below 1e-6 %. Both starts
land on the operating point's currents at every corner, so the loop has one state from a ramp.

The tail was a copy of the level, w = 0.5 and l = 4, commented as about 3 uA. On commit 131ad21
(operating points of copies of the loop deck) it carried 1.97, 1.34, 1.33 and 2.74 uA at tt,
ss_cold, ss_hot and ff_hot, and it sat in triode at every corner, with 0.24 V across it at
ss_cold against 0.26 V of saturation voltage and 0.38 V against 0.45 V at ff_hot. The level's
diode gives every copy the same 0.26 to 0.45 V of saturation voltage, while the pair leaves its
tail only 0.24 to 0.38 V, so no copy of that diode fits. An lvt pair on a w = 1, l = 4 copy
carried 3.1 uA at ss_cold with 0.05 V of margin and left 43 degrees at ff_hot. The tail is now a
0.35 x 100 um high-resistance poly resistor of about 100 kohm, which carries 2.1 to 4.0 uA and
needs no saturation headroom. With the 7 pF Miller capacitor a copy of the AC deck left 51.9
degrees at ff_hot, so the capacitor is now five units, 8.7 pF. Before the change the bench on
commit 131ad21 gave loop widths of 0.422, 0.317, 0.237 and 0.541 MHz with 68.9, 76.4, 76.9 and
59.9 degrees at tt, ss_cold, ss_hot and ff_hot, and the pin settled 1.77, 4.32, 3.63 and 0.70 us
after the fast ramp. The earlier hand estimate had put the loop near 1 MHz. A copy of the AC
deck at ff and -40 C, a crossing outside the rows, gives 60.3 degrees after the change. With 100
pF on the pin it gives 25.4 degrees at ff_hot, against 26.5 before, so the pin's 10 pF is a
condition of use.

After the change, on commit 77fb630, ``signoff sim`` gave supply pushing of -43.11 dBc at
ss_cold (-43.3 dBc in the CI run of commit bb0ec55), and the quiescent and readout benches at
ss_cold met every row with their four draws. The resistor takes the tail's place in the
netlist, which moves the mismatch draw of every later device, so those four draws are new
ones. The auxiliary current's lowest draw is now 0.834 mA against the row's 0.83 mA, and the
readout's largest current error 4.3%.

Readout yield under mismatch
----------------------------

The readout under mismatch was judged on four draws at ss_cold. The review ("Review of the
repaired bias generator", G1) read operating points of 44 draws and found 13 with a current
more than 5% off. A DC readout bench (``benches/readout_dc.sp``) now steps the codes in one
``.dc`` sweep of the select lines, so that each code is an operating point through the
multiplexer into the tester channel, and judges the same pin and current tolerances as the
transient readout on operating points alone. With that bench on the circuit of commit 066d229,
30 draws at ss_cold (``--samples 30 --seed 1``) gave 4 draws with an error, and the
currents read -1.44%, +0.33% and -1.58% off on average for main, auxiliary and driver, with
sigmas of 2.38%, 3.28% and 2.24%. Splitting each reading by the devices' own currents in those
draws gave these sigmas.

.. list-table::
   :header-rows: 1

   * - part of the reading
     - main
     - auxiliary
     - driver
   * - reference copy xmpr against xmpref, shared by all
     - 1.51%
     - 1.51%
     - 1.51%
   * - replica against the devices it copies
     - 1.41%
     - 2.33%
     - 1.26%
   * - thick pMOS mirror onto the sense resistor
     - 0.90%
     - 1.27%
     - 0.78%
   * - sense resistor against the reference's
     - 0.39%
     - 0.36%
     - 0.31%

The changes follow that split. xmpref and xmpr are at l = 2 with W/L kept, which quarters the
area term of their offset. xmpr no longer drains straight into its sense resistor, 0.4 V below
the pin, with a width narrowed by a correction measured at tt. A pMOS cascode holds its drain
at the pin's voltage, gated one gate-source voltage below the level node that the pin follows,
from a device near the cascode's density, xmcl, whose current copies half of the level
diode's. The level resistor is a third shorter, so the level diode keeps its current. The
first cut fed xmcl from a copy of the detector sinks' diode and returned its 25 uA to the level
node through a bank copy. A bank current into the level node closes a second loop through
xmlevel, which is positive, and the loop bench found -180 degrees of loop phase at 1 Hz at tt,
ss_cold and ss_hot. With xmcl's current taken from the level diode no bank current reaches the
level node, and the loop bench gives 64.2, 72.5, 70.2 and 54.7 degrees at tt, ss_cold, ss_hot
and ff_hot. The main and driver replicas are twenty fingers and the auxiliary replica two
hundred. Each thick pMOS mirror is at l = 2 with W/L kept, and its input side is now cascoded
like its output, from one long diode that holds sense_cascode about 2.3 V below vdd_pa, so the
input and output devices see the same drain voltage. The main replica's cascode is wider than
the main cascodes' density would give, because their drains sit 1.5 V higher, and at 440 um
its source sits within 11 mV of theirs at every corner.

Each replica's gate is switched between its bias line and vss by a transmission gate, so a
replica and its mirror draw current only under its own code and under code 111, which the
decoder now decodes as every replica on with the pin open. An nMOS switch alone left 3 mV
across it at ss_cold, where vb_main and vb_drv sit near 1.0 V, and read the driver 1.6% low.
The reference copy is switched by its cascode's gate. The transient readout reads the
unloaded sources under code 111 and then steps through codes 000 and 001 to 110, so each
replica turns on inside its own 150 ns dwell. The DC readout reads them at the code 111 point.

With xmpref at l = 2 the bank copied 9% more at ss_cold, so xmpref is w = 22, which puts the
ss_cold currents back at 16.65, 0.975 and 5.82 mA a side. At tt the bank then copies 4% more
than before (19.25 mA on a main device), because l = 1 and l = 2 differ in threshold by
corner. Quiescent power at tt is 174.5 mW (``signoff sim signoff/titra.toml quiescent
--corner tt`` on commit 91018f7), within the 175 mW budget, against 189.8 mW before, and the
replicas' 18.7 mW are gone. The aim of 165 mW is not reached.

The same 30 draws on commit 91018f7 gave no error, with sigmas of 1.51%, 1.96% and 1.04% and
means within 0.35%. The reference's part fell to 0.75%, the main and driver replicas' to 1.08%
and 0.79%, the auxiliary replica's to 1.30%, of which the auxiliary pair itself gives about
0.9%, and each mirror's to about 0.4%. Without mismatch the readings sit within 0.7% of the
devices at tt, ss_cold and ss_hot and within 2.2% at ff_hot.

Cascode rating into a 3:1 load
------------------------------

The load scan bench, ``benches/load_scan.sp``, drives the whole amplifier at the stress
bench's saturation drive of 5.3 dBm available into a load whose reflection on 50 ohm is 0.5, a
3:1 VSWR, at the angle that its parameter load_phase sets. The deck computes the load as
Z = 50 (1 + G) / (1 - G) and builds it from a series resistor and a series inductor or
capacitor that is exact at 2.45 GHz, so that 0 degrees is 150 ohm, 45 degrees 69.1 + 65.1j ohm,
90 degrees 30 + 40j ohm and 180 degrees 16.7 ohm. Its record is the stress bench's, 20 ns
after 20 ns of start, and the stress measurement judges it unchanged. The row
rated_voltage_vswr runs it at eight phases 45 degrees apart at ff and -40 C, where
rated_voltage is worst. Over the last 20 ns of the worst run the drain peak rose by 7 mV, so
the record is settled to about 0.1% of the figure.

``signoff sim signoff/titra.toml load_scan --corner ff_hot``, and the same with
``--at temp=85``, on commit 2759adc gave these rating ratios, with the largest gate-drain
voltage of the output cascodes read from the same waveforms. Where the ratio is 0.9996, the
worst device is a decoder or mux device across the 1.98 V rail.

.. list-table::
   :header-rows: 1

   * - load phase
     - ratio at -40 C
     - cascode gate-drain at -40 C
     - ratio at 85 C
     - cascode gate-drain at 85 C
   * - 0 deg
     - 0.9996
     - 5.15 V
     - 0.9995
     - 4.60 V
   * - 45 deg
     - 1.0683
     - 5.88 V
     - 0.9995
     - 5.15 V
   * - 90 deg
     - 1.0143
     - 5.58 V
     - 0.9996
     - 4.97 V
   * - 135 deg
     - 0.9996
     - 4.55 V
     - 0.9995
     - 3.97 V
   * - 180 deg
     - 0.9996
     - 3.63 V
     - 0.9995
     - 3.01 V
   * - 225 deg
     - 0.9996
     - 3.09 V
     - 0.9995
     - 2.57 V
   * - 270 deg
     - 0.9996
     - 3.81 V
     - 0.9995
     - 3.26 V
   * - 315 deg
     - 0.9996
     - 4.63 V
     - 0.9995
     - 4.00 V

At -40 C vb_cas sits 0.32 V lower than at 85 C, because the diode's overdrive falls with
the higher mobility at cold, while the drains swing highest. A higher vb_cas lowers the
cascode's gate-drain voltage by less than it rises, because the cascodes then leave triode
later in the drain trough and the drain peak rises with them, and it lifts the cascode source
node, which is the drain of the main and auxiliary devices. Runs at 45 degrees and -40 C on
the same commit, with only the length of the cascode bias diode xmcb changed in the working
tree, gave these figures.

.. list-table::
   :header-rows: 1

   * - xmcb
     - vb_cas under drive
     - drain peak
     - cascode gate-drain
     - cascode source peak
     - auxiliary drain-gate
   * - 6 x 2 um, as built
     - 2.01 V
     - 7.82 V
     - 5.88 V
     - 1.41 V
     - 1.36 V
   * - 6 x 3 um
     - 2.23 V
     - 7.96 V
     - 5.80 V
     - 1.63 V
     - 1.65 V
   * - 6 x 4 um
     - 2.42 V
     - 8.00 V
     - 5.67 V
     - 1.80 V
     - 1.88 V
   * - 6 x 5.5 um
     - 2.67 V
     - 8.04 V
     - 5.48 V
     - 2.02 V
     - 2.15 V

The cascode holds its 5.5 V only above about 2.65 V of vb_cas, and the auxiliary device
holds its 1.98 V only below about 2.52 V, so no vb_cas meets the rating at 45 degrees at ff
and -40 C. A static vb_cas cannot close the row, and attempt 3 below closes it with gates that
move with the drains.

A feed from vdd_pa through a resistor of about 3.8 kohm in place of the constant 250 uA feed,
with the same diode, was tried for the other phases and later withdrawn (below). It follows vdd_pa by about 0.5 V/V and rises at ff, where
the low resistor corner gives more current, and the resistor's rise with temperature takes
back part of the diode's. Operating points of copies of the quiescent deck gave these values
of vb_cas, on commit 2759adc and on the working tree after it with the resistor feed.

.. list-table::
   :header-rows: 1

   * - corner
     - constant feed
     - resistor feed
   * - ss_cold
     - 2.026 V
     - 2.030 V
   * - tt
     - 2.193 V
     - 2.276 V
   * - ss_hot
     - 2.317 V
     - 2.167 V
   * - ff_hot
     - 2.344 V
     - 2.545 V
   * - ff_hot at -40 C
     - 2.022 V
     - 2.347 V
   * - ff_hot with 1.62 V and vdd_pa 3.0 V
     - 2.265 V
     - 2.240 V

On that working tree the same scan at -40 C gave 0.9995 at every phase but 45 degrees,
where it gave 1.0438 (a cascode gate-drain of 5.74 V), and at 90 degrees the cascode
gate-drain fell to 5.40 V. At 0 degrees it rose from 5.15 to 5.40 V, again because the
drain peak rose with vb_cas. At 85 C every phase gave 0.9995, with at most 5.01 V on a
cascode, 1.88 V on a cascode source and 1.91 V across an auxiliary device's drain and gate.

Before the merge the change moved the other rows little. ``signoff sim signoff/titra.toml sweep --corner
ss_cold,tt --samples 0`` on commit 2759adc and on that working tree gave these figures.

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold before
     - ss_cold after
     - tt before
     - tt after
   * - AM-PM
     - 3.29 deg
     - 3.31 deg
     - 3.06 deg
     - 3.51 deg
   * - stage AM-PM
     - 3.92 deg
     - 3.95 deg
     - 3.59 deg
     - 3.96 deg
   * - P1dB
     - 18.47 dBm
     - 18.51 dBm
     - 19.39 dBm
     - 19.72 dBm
   * - drain efficiency
     - 31.9%
     - 32.1%
     - 32.3%
     - 33.6%

On the same tree the sweep at ff_hot gave P1dB of 18.07 dBm, drain efficiency of
23.3% and AM-PM of 1.91 degrees, and with 1.62 V and vdd_pa 3.0 V P1dB of 16.75 dBm. The
stress bench gave 0.9995 at ff_hot at both temperature ends, the lowest mu of sparam at ss_cold
and ff_hot at both ends was 1.052, the largest kick ratio 2.7e-6, and the readout at tt had no
error. The higher vb_cas at tt lifts the cascode source node, and the short main, auxiliary
and driver devices carry 2.5 to 5% more current there, so the quiescent power at tt rose from
189.8 to 193.8 mW (``signoff sim signoff/titra.toml quiescent --corner tt --samples 0``).
The resistor conducts whenever vdd_pa is up, about 270 uA at tt, so a power-down mode needs a
switch in its path. vb_cas sat on about 1.6 kohm by hand estimate, the diode and the
resistor in parallel, which with its 14 pF of decoupling settles in about 22 ns.

The resistor feed was withdrawn after main's gated replicas were merged (commit 53a311a). Each
replica's thin device is switched off outside its own codes, and its drain then floats up to
vb_cas less a threshold under its cascode, which vb_cas gates. With the resistor feed
``signoff sim signoff/titra.toml stress --corner ff_hot`` on that commit gave 1.0773 at 85 C,
the main replica xmrm at 2.13 V drain to source, against 1.0103 with the constant feed on the
same tree. The constant feed is back. On commit ecbdaf9 with it restored the same run gave
1.0031 at -40 C, from the replica gate switch xmsmp at 1.986 V across its source and body, and
1.0096 at 85 C, from xmrm at 2.00 V, so rated_voltage is not met there, apart from this block.
The load scan on commit 53a311a with the constant feed gave these ratios at ff and -40 C,
where every phase but 45 and 90 degrees is set by the same switches.

.. list-table::
   :header-rows: 1

   * - load phase
     - ratio
     - cascode gate-drain
   * - 0 deg
     - 1.0013
     - 5.23 V
   * - 45 deg
     - 1.0709
     - 5.89 V
   * - 90 deg
     - 1.0162
     - 5.59 V
   * - 135 deg
     - 1.0029
     - 4.60 V
   * - 180 deg
     - 1.0027
     - 3.71 V
   * - 225 deg
     - not run, the ngspice process was stopped from outside
     -
   * - 270 deg
     - 1.0034
     - 3.88 V
   * - 315 deg
     - 1.0028
     - 4.64 V


Attempt 2, the two sides' gates joined through resistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The metal joint of ``titra_cascode_gate``, 0.45 ohm and 95 pH from each side's last gate group
to the centre line, is a far lower impedance between the p and n gates than the decoupling
units are to vss, about 1.5 ohm a side against 9.5 ohm at 2.45 GHz. The differential drain
swing therefore leaves the gates almost still. In the raw file of the 45 degree run of
``signoff sim signoff/titra.toml load_scan --corner ff_hot --at temp=-40 --at load_phase=45``
on commit 825baa3, the differential gate voltage at 2.45 GHz is 5% of the differential drain
voltage and leads it by 129 degrees, so at the drain's peak the gate sits 70 mV below its mean.

Attempt 2 puts a kit high-resistance poly resistor, w = 3 and l = 1.4 (about 290 ohm), between
each side's joint wire and the centre line, where the vb_cas feed arrives. The gates still see
their decoupling units and the vb_cas feed in common mode, and they carry no direct current,
so vb_cas is unchanged. Each side's gates now follow about 9% of their own drain swing in phase,
the stacked-FET principle, and the cascode sources follow them. Copies of the 45 degree deck
with the joint replaced by 20, 60, 200 and 2000 ohm gave a cascode gate-drain peak of 5.17 to
5.23 V, so the figure does not hang on the value above about 20 ohm.

``signoff sim signoff/titra.toml load_scan --corner ff_hot --at temp=-40 --at
load_phase=0,45,90,135,180,225,270,315`` on the working tree of commit 825baa3 with only this
change gave these figures. The ratio is the row's, and the voltages are read from the same raw
files. Every ratio of 0.9995 or 0.9996 comes from a device across the 1.98 V rail, a decoder
device or a replica switch.

.. list-table::
   :header-rows: 1

   * - load phase
     - ratio
     - cascode gate-drain
     - drain peak
     - cascode source peak
     - auxiliary drain-gate
   * - 0 deg
     - 0.9995
     - 4.45 V
     - 6.78 V
     - 1.49 V
     - 1.41 V
   * - 45 deg
     - 0.9996
     - 5.22 V
     - 7.60 V
     - 1.53 V
     - 1.50 V
   * - 90 deg
     - 0.9996
     - 4.93 V
     - 7.28 V
     - 1.43 V
     - 1.46 V
   * - 135 deg
     - 0.9996
     - 4.10 V
     - 6.38 V
     - 1.32 V
     - 1.37 V
   * - 180 deg
     - 0.9995
     - 3.26 V
     - 5.48 V
     - 1.26 V
     - 1.29 V
   * - 225 deg
     - 0.9995
     - 2.85 V
     - 5.05 V
     - 1.27 V
     - 1.25 V
   * - 270 deg
     - 0.9995
     - 3.26 V
     - 5.50 V
     - 1.38 V
     - 1.25 V
   * - 315 deg
     - 0.9995
     - 3.95 V
     - 6.25 V
     - 1.48 V
     - 1.30 V

The row was met at every phase, but the stage's input changed. The cascode sources swing more,
so more of the thin devices' gate-drain capacitance reaches their gates, and the stage loads
the driver's tank with more capacitance. ``signoff sim signoff/titra.toml sparam --corner tt
--at temp=-40,27,85`` gave a gain peak of 2.3988, 2.3943 and 2.3881 GHz against 2.4425, 2.4355
and 2.4273 GHz on commit 825baa3, so gain_peak was lost, with 1.0 dB less gain. ``signoff sim
signoff/titra_driver.toml driver --corner tt,ss_cold,ff_hot --at temp=-40,85`` put the driver's
peak at 2.382 to 2.400 GHz, so driver_peak was lost too, and the driver gain at ff and 85 C fell
from 9.72 to 9.17 dB. Smaller joint resistances were tried in the same working tree. With an
ideal 4 ohm in place of each resistor the row held at 45 degrees (0.9999) and the gain peak at tt and 85 C was 2.4006 GHz, too close
to its limit to keep. Attempt 2 is not kept.

Attempt 3, the resistors with a larger neutralization
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Attempt 3 keeps the joint resistors of attempt 2 and enlarges the cross-coupled neutralization
capacitors of the output stage from 7 x 7 um to 11 x 11 um units, which takes back the gate
capacitance that the larger source swing adds. With the units edited in the schematic and in
the extracted netlist alike, ``signoff sim signoff/titra_driver.toml driver --corner tt,ff_hot
--at temp=-40,85`` on the working tree of attempt 2 left the driver's peak at 2.416 to 2.424 GHz
with 9 um units and put it at 2.454 to 2.459 GHz with 11 um units. The
layout draws the larger units from the same parameter, with the strap to their top plates held
below the link pads, and ``signoff run signoff/titra_output_stage.toml`` on the tree of commit
d2e5d66 passed DRC, LVS and its fault, with a stage drain efficiency of 22.29% at its worst
corner, against 26.34% in the same run on commit bb0ec55.

The load scan on the tree of commit d2e5d66, with the same command as above, met the row at
every phase.

.. list-table::
   :header-rows: 1

   * - load phase
     - ratio
     - cascode gate-drain
     - drain peak
     - cascode source peak
     - auxiliary drain-gate
   * - 0 deg
     - 0.9995
     - 4.48 V
     - 6.82 V
     - 1.49 V
     - 1.45 V
   * - 45 deg
     - 0.9996
     - 5.24 V
     - 7.62 V
     - 1.54 V
     - 1.53 V
   * - 90 deg
     - 0.9996
     - 4.94 V
     - 7.30 V
     - 1.44 V
     - 1.49 V
   * - 135 deg
     - 0.9996
     - 4.10 V
     - 6.39 V
     - 1.33 V
     - 1.40 V
   * - 180 deg
     - 0.9996
     - 3.27 V
     - 5.49 V
     - 1.28 V
     - 1.32 V
   * - 225 deg
     - 0.9995
     - 2.86 V
     - 5.06 V
     - 1.27 V
     - 1.28 V
   * - 270 deg
     - 0.9995
     - 3.28 V
     - 5.52 V
     - 1.35 V
     - 1.29 V
   * - 315 deg
     - 0.9995
     - 3.99 V
     - 6.28 V
     - 1.44 V
     - 1.34 V

These runs on the tree of commit d2e5d66, compared with the same runs on commit 825baa3, give
the rows that moved. Sweep figures come from ``signoff sim signoff/titra.toml sweep --corner
tt,ss_cold,ff_hot --samples 0``, which also runs the p1db_low_supplies crossing at ff_hot.

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - before
     - attempt 3
   * - P1dB
     - tt
     - 19.48 dBm
     - 18.48 dBm
   * - P1dB
     - ss_cold
     - 18.42 dBm
     - 17.26 dBm
   * - P1dB
     - ff_hot
     - 18.05 dBm
     - 17.08 dBm
   * - P1dB, vdd 1.62 V and vdd_pa 3.0 V
     - ff_hot
     - 16.88 dBm
     - 16.15 dBm
   * - drain efficiency
     - tt
     - 32.5%
     - 27.8%
   * - drain efficiency
     - ss_cold
     - 31.7%
     - 26.6%
   * - drain efficiency
     - ff_hot
     - 23.4%
     - 20.0%
   * - AM-PM
     - tt
     - 3.28 deg
     - 1.73 deg
   * - AM-PM
     - ss_cold
     - 3.32 deg
     - 2.18 deg
   * - stage AM-PM
     - ss_cold
     - 3.84 deg
     - 2.65 deg
   * - gain at 2.45 GHz, sparam
     - tt
     - 23.19 dB
     - 22.99 dB
   * - gain peak, sparam, -40, 27 and 85 C
     - tt
     - 2.443, 2.436, 2.427 GHz
     - 2.438, 2.439, 2.437 GHz
   * - driver peak, -40 and 85 C
     - ff_hot
     - 2.480, 2.462 GHz
     - 2.460, 2.459 GHz
   * - driver gain, 85 C
     - ff_hot
     - 9.72 dB
     - 9.71 dB

The other rows that were run held. ``signoff sim signoff/titra.toml sparam --corner
ss_cold,ff_hot --at temp=-40,85`` and the tt run above gave a lowest mu of 1.049 (ss_cold at
85 C) and at most 0.108 dB of ripple, and ``signoff sim signoff/titra.toml kick --corner
ss_cold,ff_hot --at temp=-40,85`` a largest ring ratio of 4.2e-6. ``signoff sim
signoff/titra.toml stress --corner ff_hot --at temp=-40,85`` gave 0.99955 and 0.99952, and
``signoff sim signoff/titra_crossing.toml stress`` 0.99956. ``signoff sim signoff/titra.toml
quiescent --corner tt --samples 0`` gave 174.6 mW and ``readout --corner tt --samples 0`` no
error. ``signoff sim signoff/titra.toml pushing --corner ss_cold --samples 0`` gave -44.1 dBc.
The driver gain and peak rows held at every corner at both temperature ends, from 9.71 dB and
from 2.453 to 2.460 GHz. The detector, model, mismatch and crossing readout rows were not run.

Attempt 3 is kept. It costs about 1 dB of P1dB and 3 to 5 points of drain efficiency at every
corner, because the gates that follow the drain let the cascodes' sources and the thin drains
swing, and it leaves p1db_low_supplies 0.15 dB above its limit.

Off replicas over their rating
------------------------------

With the replicas gated, the stress bench at ff_hot read 1.0096 at 85 C (``signoff sim
signoff/titra.toml stress --corner ff_hot`` on commit 5b2b2fa of the pushing work, with the
gated replicas merged). An off replica carries no current, so its cascode's source rose to
vb_cas less a subthreshold gate voltage, and the main replica xmrm held 2.00 V across drain and
source. A wide thin nMOS gated from vdd between each replica and its cascode was tried first.
It held the replica's drain down, but its own drain rose to 2.1 V against its body, and
whenever the replica ran its body effect left it 35 to 100 mV across, which read the auxiliary
current 8% low at ff_hot.

Each replica's drain now has a small nMOS, w = 0.42 and l = 4, that is on only while the
replica is off and keeps about 30 uA in the cascode, which holds the drain about 0.25 V lower.
The bench then read 1.004 on the replica gate switches, whose off gates the drain's ripple
pulled a few mV below vss while vdd peaked within 0.2 mV of 1.98 V, and then on the decoder's
outputs, which the switches' gate overlap lifted above vdd. The off gates are now pulled to the
clamps' return, about 60 mV through 2 kohm, and the switches take their inverted enables
through 10 kohm and 0.2 pF. A MIM capacitor on each replica gate was tried too. It slowed the
auxiliary replica's turn-on, because its charge comes from vb_aux and its 100 pF, and the
clean-clone CI run of commit bfd73f0 read the auxiliary code 1.7% and 1.2% off its source at
the kept crossing and at tt, so the capacitors are gone. Without them the stress bench at
ff_hot read 0.99989 at -40 C and 0.99981 at 85 C. The auxiliary replica's own gate still
draws on vb_aux when it turns on, which recovers with a time constant of about 40 ns, so the
transient readout holds the auxiliary code for 250 ns, and the other codes for 150 ns.

``make readout-yield`` on the tree of commit bfd73f0 (``signoff sim signoff/titra.toml
readout_dc --corner ss_cold --samples 100 --seed 1``) passed 100 of 100 draws. The readings
sat at +0.11%, +0.29% and +0.11% on average for main, auxiliary and driver, with sigmas of
1.64%, 1.44% and 1.28% and worst draws of +4.95%, +4.41% and +2.86%. The DC readout does not
see the replica gate capacitors that the next commit removed.

Power-down on the reference alone
---------------------------------

The enable bench, ``benches/enable.sp``, was first run while pa_en was a port of the top level
that reached no circuit. Only the bench's reference feed, which steps with pa_en when the
reference is switched, could then power the amplifier down. Each figure below is from
``signoff sim signoff/titra.toml enable --corner tt --samples 0`` with the ``--at`` values
given, on commit f405b9f, except the run with the reference left on, which is from commit
89811a3, whose back-off run was the same.

.. list-table::
   :header-rows: 1

   * - run
     - figure
     - value
     - budget
   * - ``--at drive=0 --at reference=0``
     - off current
     - 111.9 uA
     - at most 10 uA
   * - ``--at drive=0 --at reference=0``
     - turn-on
     - 712 ns
     - at most 500 ns
   * - ``--at drive=0 --at reference=1``
     - turn-on
     - none, the gain moved 0.0001 dB at the edge
     - at most 500 ns
   * - ``--at drive=1 --at reference=0``
     - isolation
     - 72.1 dB
     - at least 30 dB
   * - ``--at drive=1 --at reference=0``
     - turn-off
     - 222 ns
     - at most 500 ns
   * - ``--at drive=1 --at reference=0``
     - terminal voltage over rating
     - 1.158
     - at most 1

With the reference off, vb_feed falls and xmrb stops, so the diode xmhb lifts sense_cascode to
about 2.3 V from vdd_pa, all of it across xmrb's drain and source (2.29 V at 635 ns, about 35
ns after pa_en rises). The iref pin rises to 2.08 V in power-down, above vdd, which puts 2.08 V
across the bench sink's drain and source and across xmsense's gate and body. The enable plan's
switches are not in this tree, and the fix belongs with them: xmrb's drain held below its
rating in power-down, or xmrb made thick, and the iref pin held in power-down.

The saturation run keeps every node that the terminal-voltage measurement reads, about 150 MB
a run, so it writes ngspice's binary raw file, which ``titra/rawfile.py`` reads as well.

Power-down and turn-on of the bias generator
--------------------------------------------

The bias generator takes four drives from the logic block and returns one. power_on and
power_off follow pa_en and its complement. boost and boost_b are a pulse that starts when pa_en
rises and ends when on_delayed crosses the logic's input threshold. The bias generator makes
on_delayed from power_on through about 200 kohm of high-resistance poly into one 1.9 pF MIM
unit, so the pulse lasts about 205 ns at ff_hot, 255 ns at tt, 305 ns at ss_cold and 325 ns at
ss_hot. Every switch gate takes its drive through a kit resistor.

.. list-table::
   :header-rows: 1

   * - node
     - power-down state
     - switch
   * - bank gate (mirror_gate)
     - vdd
     - pfet_01v8, released about 10 ns after power_on rises
   * - level branch (xrlevel)
     - open
     - pfet_01v8 header, which also stops the amplifier's tail
   * - vb_drv
     - vss
     - nfet_01v8, at once
   * - vb_main, vb_aux, vb_det
     - vss
     - nfet_01v8, about 15 ns after vb_drv
   * - vb_cas
     - vss
     - weak nfet_g5v0d10v5, after vb_drv
   * - iref pin
     - vss
     - nfet_01v8, so that a sink left on draws nothing
   * - Miller plate of xcc
     - on the bank gate
     - lvt transmission gate

In operation xcc's free plate reaches iref through two transmission gates in series, one opened
by boost and one by power-down. During the pulse the reference loop keeps its sense pair, but
its tail gains an nMOS switch, the pin is clamped through 5 kohm to a copy of the level node,
and xcc's free plate sits on that copy. The copy is a resistor and diode eight times the level
branch, on only with the pulse. With the pin nearly held, the loop is a single integrator on the
bank gate, and it stops where xmpref delivers the pin's current, less the amplifier's offset
over 5 kohm. When the pulse ends, xcc returns across xmpref already holding its operating
charge, so the slow loop of normal operation has almost nothing left to move. In power-down
the plate is shorted to the bank gate, so that at the pulse start it falls from vdd to the copy
and takes the bank gate most of the way down by charge sharing.

vb_aux and vb_cas have fast paths of their own, on only with the pulse. vb_aux has a copy of
its branch, nine times xmpa into nine times xmda, which settles in a few ns and is switched onto
vb_aux, so that the switch carries the 100 pF's charge while vb_aux is off its level and almost
nothing when the pulse ends. vb_cas has its feed at four times its current into four times its
diode.

Charge budget
~~~~~~~~~~~~~

Capacitances are the kit's gate capacitances at the operating point and the MIM units. Swings
run from tt to ss_cold, with ff_hot the smallest. Currents are the transistor currents of a
copy of the quiescent deck with the enable drive at tt and ss_cold, during the pulse.

.. list-table::
   :header-rows: 1

   * - node
     - capacitance
     - swing
     - current that moves it
     - time
   * - bank gate
     - 10.7 pF of bank gates and 8.7 pF of xcc to the copy
     - 0.76 to 1.02 V from vdd
     - charge sharing with xcc's plate for the first 0.6 to 0.7 V, then 48 to 60 uA through xmlevel
     - 70 to 170 ns of slew after the first 30 ns, within 3 mV by 200 ns at tt and 300 ns at ss_cold
   * - iref pin
     - 10 pF of board and pad
     - 0 to 0.92 to 1.0 V
     - the copy through 5 kohm, against the sink's 50 uA
     - 50 ns time constant
   * - xcc's free plate
     - 8.7 pF
     - vdd to 0.93 to 1.0 V
     - the copy, 750 to 800 uA
     - under 20 ns
   * - vb_main
     - 100 pF
     - 0 to 0.87 to 0.96 V
     - xmpm, 2.5 mA as the bank gate lands
     - follows the bank gate within 40 ns
   * - vb_drv
     - the driver's gate feed
     - 0 to 0.92 to 1.01 V
     - xmpd, 3.5 mA
     - follows the bank gate within a few ns
   * - vb_aux
     - 100 pF
     - 0 to 0.60 to 0.75 V
     - xmpa's 100 uA, and up to 650 to 690 uA through the copy's switch
     - 600 to 750 ns without the copy, about 100 ns with it once the bank gate lands
   * - vb_cas
     - about 20 pF of decoupling, filter and cascode gates
     - 0 to 2.0 to 2.4 V
     - xmhc1, 250 uA alone and up to 900 uA during the pulse
     - 160 to 190 ns without the boost, about 50 ns with it

Figures
~~~~~~~

The turn-on figures come from copies of ``benches/quiescent.sp`` that start in power-down from
their operating point, with -12.7 dBm available at 2.45 GHz as the pushing bench drives it and
the enable drives from bench sources through 300 ohm, boost ending when on_delayed crosses
vdd/2. pa_en rises at 20 ns, and each run lasts 700 ns after it at a 10 ps step. Gain and phase
are taken each RF cycle by a one-cycle DFT of v(load) against the source, and compared with a
run of the same deck held on. The turn-on time is the end of the last cycle outside 0.2 dB or
1 degree. On commit 7ba4f85 these runs gave:

.. list-table::
   :header-rows: 1

   * - corner
     - pulse (ns)
     - turn-on, reference switched with pa_en (ns)
     - turn-on, reference left on (ns)
     - largest gain error after the turn-on (dB)
   * - tt
     - 254
     - 217
     - 216
     - 0.05
   * - ss_cold
     - 304
     - 331
     - 331
     - 0.18
   * - ss_hot
     - 324
     - 324
     - 324
     - 0.04
   * - ff_hot
     - 205
     - 193
     - 193
     - 0.03

At ss_cold the gain rises to 0.18 dB above its settled value about 50 ns after the pulse, when
the pin moves by 35 mV as the plate switches return to iref, and falls to 0.06 dB by 700 ns,
so the margin there is small. The same decks without RF, read as device currents, put the
main current within 1% of its settled value 260, 590, 320 and 270 ns after pa_en at tt,
ss_cold, ss_hot and ff_hot.

With pa_en low and the reference off, vdd and vdd_pa together draw 0.02 uA at tt, 0.00 uA at
ss_cold, 0.08 uA at ss_hot and 4.42 uA at ff_hot (operating points of the same deck in
power-down, on the tree after commit 7ba4f85). With the reference left on, the pin sits at
0.01 mV and the sink carries 3 nA at ff_hot. The on-state rows move little:
``signoff sim signoff/titra.toml quiescent --corner tt --samples 0`` gave 174.49 mW against
174.61 mW before, with the main current at 19.234 mA against 19.247 mA, and ``signoff sim
signoff/titra.toml loop`` gave phase margins of 64.3, 89.4, 74.5 and 54.0 degrees at tt,
ss_cold, ss_hot and ff_hot, with every start within 0.007%. The loop at ss_cold is now 1.17 MHz
wide with 89 degrees, because the plate switches add about a kilohm in series with xcc there.
These runs used a working copy of ``cells/titra.spice`` that ties power_on to vdd, power_off
and boost to vss and boost_b to vdd, until the logic block drives them.

Failures met
~~~~~~~~~~~~

A clamp of about 7 kohm from the pin to the level node itself, with xcc left across xmpref,
settled nothing in the pulse. xcc's current through the clamp fed the amplifier's input in the
same sense as the error, the pin fell 0.4 V below the level and the bank gate overshot by
20 mV. The plate now sits on the copy during the pulse, so xcc's current never reaches the
sense input, and the level node carries no clamp current, because with 19 pF on it and 9.3 kohm
above it the level needed 180 ns to charge.

With the plate pulled to vss in power-down and switched onto the copy at the pulse start, xcc
lifted the bank gate to 2.28 V, 0.5 V above vdd, and the gate took 300 ns to come back. The
plate is now shorted to the bank gate in power-down, so it falls at the pulse start and takes
the gate down with it.

Transmission gates of standard devices passed the copy's 0.95 V poorly at ss_cold, where the
plate stayed at 0.78 V during the pulse. The plate and clamp gates are lvt. The lvt pMOS that
stand off in power-down leaked 3.6 uA at ff_hot, 7.6 uA in all, so those two are standard pMOS,
which gave 4.1 uA.

When the copy's supply switch opened with the clamp, the copy fell and dragged the pin 85 mV
down through the closing clamp. The copy's switch now opens a few ns after the clamp.

A vb_aux boost made of a switched extra feed and a switched extra diode on vb_aux left a 20 mV
step on vb_aux at the pulse end, because the two switches did not open at the same instant, and
a pMOS feed switch at 0.8 V of gate drive starved the feed at ss_cold. The self-biased copy on
one nMOS switch replaced them.

A vb_cas boost whose extra diode returned through a thick nMOS switch with 0.5 V of gate drive
at ss_cold left vb_cas 98 mV high after the pulse, and the main current 3% high through the
main device's drain. The switch is now four times wider.

At saturation drive across both edges, at ff and -40 C, the project's stress measurement first
read 1.463: xmrb's drain followed sense_cascode toward vdd_pa in power-down (2.90 V), the
strong vb_cas pull-down took the main replica's source below vss through its cascode's gate
(xmkm at 2.11 V), and the bank gate's rise lifted the floating drains of xmpr and of the vb_aux
copy's feed above vdd (2.21 and 2.14 V). xmrb now sits under a thick cascode gated from vdd,
the vb_cas pull-down is weak and delayed, and the two drains are held in power-down.
With those changes the same run reads 1.061, which is not met. The bank gate still rises fast
enough at power-down to lift xmpr's drain to 2.10 V past its small pull-up, against xmcr's
1.98 V, and at the pulse start the pin's step to the copy lifts the amplifier's load node to
2.06 V through xmsense's overlap. Both need the bank gate's rise and the pin's step slowed, or
the plate and pin switches sequenced, which is not done yet. The run is a copy of the enable deck
at ff_hot and -40 C with 5.3 dBm available, pa_en rising at 20 ns and falling at 420 ns, read by
``python3 -m titra.stress`` on its raw file, on the tree of this entry's commit.

Enable rows at every corner
---------------------------

``signoff sim signoff/titra.toml enable -j 5 --out build/signoff/enable_all`` on the tree of
commit 5c42661, with the back-off runs at 10 ps steps, gave these figures. Every row is met except the
two terminal-voltage rows, whose worst devices sit inside the logic block's standard cells
when pa_en falls.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - off-state current, reference off
     - 0.025 uA
     - 0.0002 uA
     - 0.12 uA
     - 6.92 uA
   * - turn-on, reference switched
     - 220 ns
     - 360 ns
     - 306 ns
     - 195 ns
   * - turn-on, reference left on
     - 220 ns
     - 360 ns
     - 306 ns
     - 196 ns
   * - terminal voltage over rating across both edges
     - 1.107
     - 1.022
     - 0.997
     - 1.163

At ff and -40 C the ratio is 1.213. The worst device is the pMOS X5 of the nor4bb_1 cell that
drives en1, whose internal stack node is lifted to 2.40 V about 1 ns after pa_en falls, and
next the nMOS X0 of the nand2b_1 cell that drives boost_b, whose stack node falls below vss
by 0.23 V. The third is in the bias block, xmcr or xmsense at 1.06.

The back-off run then went to 20 ps steps to save CPU time. At tt it gave a turn-on of
219.5 ns against 219.9 ns and a settled gain 0.04 dB lower, with 165 CPU seconds a run
(``signoff sim signoff/titra.toml enable --corner tt --at drive=0 --at reference=0`` on the
working tree of commit d15826e).

The planted fault level_header_left_out, applied to a clean clone of commit 68fa0f7, gave an
off-state current of 104.9 uA at tt, against the limit of 10 uA.

Terminal voltages across the pa_en edges
----------------------------------------

The enable bench's saturation run drops pa_en at 100 ns and raises it at 600 ns, and its two
rating rows judge every transistor across both edges. At ff_hot and -40 C vdd sits at 1.98 V,
the thin devices' rating, so a node that passes either rail by a few millivolts fails the row.
Each figure below is from ``signoff sim signoff/titra.toml enable --corner ff_hot --at temp=-40
--at drive=1 --at reference=0``, whose five worst devices its post.log lists.

.. list-table::
   :header-rows: 1

   * - tree
     - ratio
     - five worst devices
   * - commit 5c42661, before this work
     - 1.2126
     - x3.x5 (nor4bb_1) d-s 2.401 V at 100.8 ns, x21.x0 (nand2b_1) d-s 2.23 V at 105 ns, xmcr d-s
       2.10 V at 105.3 ns, xmsense_drain_hold d-g 2.072 V at 105.3 ns, x3.x4 d-g 2.055 V at 100.7 ns
   * - commit 54b356e, both changes below
     - 1.0085
     - xmcr d-s 1.997 V at 601.1 ns, x27.x0 and x27.x2 (buf_2, power_on) d-s 1.996 V at 100.7 ns,
       xmplate_p g-b 1.992 V at 101.3 ns, xmsrn s-b 1.992 V at 601 ns

Bank gate at power-down
~~~~~~~~~~~~~~~~~~~~~~~

xmbank_off raised the bank gate from 1.09 V to vdd in about 5 ns. xmpr, w = 110 and l = 2, is
in triode with its drain near vdd in power-down, and its channel charge went into
reference_sense_drain faster than the 1 um hold could take it, which lifted the drain to 2.10 V
and xmcr's source with it. A copy of the run's deck stopped at 250 ns, on the tree of commit
5c42661, tried two changes. With the hold at w = 10 alone, xmcr read 2.002 V. With xmbank_off
also at w = 1 and l = 1, xmcr read 1.980 V, but the bank gate was still 0.27 V below vdd at
240 ns. xmbank_off is now w = 2 and l = 0.5 and the hold w = 10, which is kept. The turn-off on
the same run took 9.7 ns, against 6.8 ns before.

Stack nodes in the logic
~~~~~~~~~~~~~~~~~~~~~~~~

When pa_en turns a transistor off that sits between a stack node and the rail that holds it,
while another transistor of the same stack is already off, the node floats and the falling
gate's overlap kicks it past the rail. In x3 (nor4bb_1) the inverted C_N input's pMOS sits in
the middle of the stack, and in x21 (nand2b_1) pa_en drove the nMOS on vss, under the inverted
input's nMOS at the output.

The kit's standard-cell SPICE gives the cells' transistors no junction areas. A decoder-only
deck at ff and -40 C with pa_en through 50 ohm, on the tree of commit 5c42661, took the cells
extracted by Magic from the kit's layout in their place, first with their diffusion areas and
perimeters only and then with their wiring capacitance as well.

.. list-table::
   :header-rows: 1

   * - cells
     - x3's stack node (V)
     - x21's stack node (V)
     - devices over rating
   * - kit SPICE, no junctions
     - 2.402
     - -0.248
     - 122
   * - extracted junctions
     - 2.313
     - -0.186
     - 122
   * - extracted junctions and wiring
     - 2.301
     - -0.183
     - 122
   * - kit SPICE, pa_en through 16 kohm and 1.9 pF
     - 2.329
     - -0.199
     - 116
   * - kit SPICE, x3's C_N and D_N swapped, x21 a nor2b_1 and an inverter
     - 0.920
     - 0.568, the nor2b_1's stack node
     - 121

The junctions take only a quarter of the kick, because a floating node keeps the overlap
charge whatever its capacitance to the well, and a slower edge leaves the charge the same. The
filter is not kept, and the kicks come from the logic's structure. The decoder is now mapped without cells that have an
inverted input, and scripts/decoder_spice.py puts pa_en and power_off on the interchangeable
input whose transistor sits next to the cell's output. Such a transistor, when it turns off,
leaves below it a node that is either held by the rest of the stack or was already at the
output's level, for every code. The logic and flow benches still meet their rows, and the
mapping is kept.

What is left
~~~~~~~~~~~~

At tt the same changes meet both rows. ``signoff sim signoff/titra.toml enable --corner tt --at
drive=1 --at reference=0`` on commit 54b356e read 0.9185 at 27 C and 0.9407 at -40 C, where
main had read 1.107 and 1.116, with isolation at 103.9 dB and turn-off at 19.5 ns. The back-off
runs on the same tree (``--corner tt``) read 0.025 uA in power-down and 331 ns of turn-on with
the reference switched and left on.

About a hundred devices stay a few millivolts over 1.98 V at ff and -40 C. They are the logic
outputs' overshoot through the gate-drain overlap when their inputs switch, at most 16 mV on
power_on (x27, buf_2), the switch gates behind the 5 kohm resistors, which follow that overshoot,
and xmcr at turn-on, when the hold's gate rises with power_on. A hold of w = 2 with the slow bank
gate took xmcr down to 1.987 V, but the run read 1.00856 on x27 (the same command on the tree of
commit 5f9e165 with that one change), so the hold stays at w = 10. With vdd at the rating, no
overshoot is allowed at all, and the extracted junctions above leave it in place. The two rows
stay open in the pending list with the best figure, 1.0085.

Turn-on at slow and cold after the power-down edge fixes
--------------------------------------------------------

The weak bank-gate pull-up and the wider hold on xmpr's drain, which brought the terminal
voltages across the pa_en edges down, also lengthened the turn-on. The clean-clone CI run of
commit e50d4b0 reads 329 ns at tt and 499.9 ns at ss_cold, against 220 ns and 360 ns in the
enable run on the tree of commit 5c42661, so the ss_cold row holds by 0.1 ns. The cause was not
traced in this round, and a run of the node voltages at ss_cold across the rising edge is the
next step.

Readout yield with the power-down mode
--------------------------------------

``make readout-yield`` on the tree of commit 503daab, with the enable logic, the bias switches
and the cascode gate joint resistors in place, passed 100 of 100 draws at ss_cold. The
currents read sat at -0.05%, +0.16% and +0.02% on average for main, auxiliary and driver, with
sigmas of 1.27%, 1.38% and 1.25% and worst draws of +3.83%, +3.56% and -3.27%. The turn-on
path was not run under mismatch.
