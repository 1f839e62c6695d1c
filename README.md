# TITRA

TITRA is a 2.45 GHz differential linear power amplifier stage for the transmit path of a WLAN
system-on-chip on SKY130. A driver feeds an output stage whose input device is split into a
main pair, biased near class A, and an auxiliary pair, biased below threshold. As the main
pair's transconductance compresses, the auxiliary pair turns on and holds the sum flatter
(offset-gm linearization). Thick-oxide cascodes take the drain swing on a 3.3 V supply. A
source-follower envelope detector and a test multiplexer let a production tester read the
bias currents and the output power through one analog pin.

```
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
```

The input balun, the driver coil and the output transformer are lumped bench models with
Q = 10 at 2.45 GHz and k = 0.75 (`benches/passives.spice`). They lie outside the core.

## Results

<!-- results: written by scripts/results_table.py from a signoff report; do not edit by hand -->
<!-- end results -->

## Sign-off

`signoff` is a tool the project needs. It is installed on the machine image and is not part
of this repository. `signoff run signoff/titra.toml` runs every bench at the corners of the
specification and judges each figure against the locked limits in `signoff/titra.limits.toml`.
Its last line is the verdict, and only SIGNOFF PASS is signed off. A row or part that is not
met or not built yet stands in `signoff/pending` with its reason, and while one does the
verdict is at best SIGNOFF OPEN.

## Use

| command | what it does |
| --- | --- |
| `make` | installs the Python packages, rebuilds the decoder netlist and runs the whole circuit at tt, printing gain, P1dB, AM-PM, drain efficiency and quiescent power |
| `make test` | installs the Python packages, runs the measurement tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |

`.ci/run` calls `make test`.

## Layout of the repository

| folder | content |
| --- | --- |
| `cells/` | one SPICE subcircuit a block, and the top level `titra.spice` with its wire loads |
| `rtl/` | the test-mode decoder in SystemVerilog |
| `benches/` | ngspice decks, the bench passives and the scripts that measure them |
| `titra/` | measurements in Python (raw files, harmonics, sweep, S-parameters, kick, detector, readout, stress) |
| `scripts/` | the decoder's netlist generator and the typical-corner summary |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
| `doc/` | design review and design notes |
