Design notes
============

Each entry is a failure met while the circuit was built, with its cause and its fix. Its
figures come from the run named beside them, on the circuit as it stood before the fix, so
no generator remakes them.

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
