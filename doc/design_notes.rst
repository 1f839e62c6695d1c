Design notes
============

Each entry is a failure met while the circuit was built, with its cause and its fix.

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
600 ohm was meant. The driver's voltage gain came out near 7.6 dB instead of about 14 dB.
The resistor is now two halves of 12.5 squares each.

Common-mode stability factor far below one
------------------------------------------

The first four-port run at the chip pins gave a common-mode mu of 0.008 near 6.3 GHz while
the differential mu stayed above one. Two causes met there. The input termination sat only
across the pins, so the common mode saw an almost lossless input, and the driver coil's
common-mode inductance is a quarter of its differential one, which put an undamped
common-mode resonance of the driver near 6.5 GHz. The termination is now two halves with
their midpoint on vss, and the damping resistor is two halves whose midpoint is bypassed to
vdd by a MIM capacitor. The output drains' common mode also reached the driver cascodes
through the shared vb_cas line, so the driver filters vb_cas locally with 1 kohm and 3.6 pF.
The common-mode mu rose above 1.1 at tt.

Driver coil tuned high
----------------------

The driver coil was first sized at 2 nH a half from an estimate of the drain capacitance,
which put the gain peak at 2.9 GHz. The node carries more capacitance than estimated (the
level-shift capacitors in series with the output gates), so the halves are now 3 nH.
