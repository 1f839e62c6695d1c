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
 pa_en ----------------^   power_on, power_off, boost to titra_bias
```

The input balun, the driver coil and the output transformer are lumped bench models with
Q = 10 at 2.45 GHz and k = 0.75 (`benches/passives.spice`). They lie outside the core. Every
bench sinks the 50 uA reference from the iref pin through a kit nMOS mirror on its own supply,
as the system does, never through an ideal source.

## Results

<!-- results: written by scripts/results_table.py from a signoff report; do not edit by hand -->
Figures from `signoff run signoff/titra.toml` on commit e50d4b0, finished 2026-12-23 19:00 UTC, verdict OPEN. Each worst value is signoff's, taken over every corner, condition and sample that the row names, and each status is the one that signoff's report gives the row.

| row | limit | worst | unit | where | from | status |
| --- | --- | --- | --- | --- | --- | --- |
| gain | at least 10 | 20.04 | dB | ff_hot | schematic | met on the schematic |
| p1db | at least 16 | 17.08 | dBm | ff_hot | schematic | met on the schematic |
| am_pm | at most 6 | 2.178 | deg | ss_cold | schematic | met on the schematic |
| drain_efficiency | at least 15 | 19.96 | % | ff_hot | schematic | met on the schematic |
| pout_evm25 | at least 9 | 12.84 | dBm | ss_cold | model | met on the schematic |
| detector_error | at most 1.5 | 0.8735 | dB | tt temp=-40 vdd=1.98 | schematic | met on the schematic |
| quiescent_power | at most 200 | 174.5 | mW | tt | schematic | met on the schematic |
| rated_voltage | at most 1 | 0.9999 |  | ff_hot temp=85 | schematic | met on the schematic |
| input_return_loss | at least 8 | 14.95 | dB | ss_hot | schematic | met on the schematic (stretch) |
| pout_evm28 | at least 9 | 11.78 | dBm | ss_cold | model | met on the schematic (stretch) |
| test_readout | at most 0 | 0 |  | tt | schematic | met on the schematic |
| stability | at least 1 | 1.049 |  | ss_cold temp=85 | schematic | met on the schematic |
| stability_kick | at most 0.1 | 4.197e-06 |  | ff_hot temp=-40 | schematic | met on the schematic |
| model_agreement | at most 0.5 | 0.2516 | dB | ss_cold | model | met on the schematic |
| detector_error_mismatch | at most 1.5 | 0.7875 | dB | tt temp=-40 sample 6 | schematic | met on the schematic |
| am_pm_mismatch | at most 6 | 1.71 | deg | tt sample 2 | schematic | met on the schematic |
| logic_bench | at most 0 | 0 |  | tt | RTL and mapped netlist | met |
| logic_slack_slow | at least 0 | 4.385 | ns | tt | routed decoder | met |
| logic_slack_fast | at least 0 | 4.197 | ns | tt | routed decoder | met |
| logic_violations | at most 0 | 0 |  | tt | routed decoder | met |
| p1db_low_supplies | at least 16 | 16.15 | dBm | ff_hot vdd=1.62 vdd_pa=3.0 | schematic | met on the schematic |
| gain_ripple | at most 0.5 | 0.1084 | dB | ss_cold | schematic | met on the schematic |
| gain_peak | at least 2.4 and at most 2.4835 | 2.437 | GHz | tt temp=85 | schematic | met on the schematic |
| rated_voltage_vswr | at most 1 | 0.9999 |  | ff_hot load_phase=90 temp=-40 | schematic | met on the schematic |
| ampm_stage | at most 6 | 2.653 | deg | ss_cold | schematic | met on the schematic |
| ampm_driver | at least -1.5 and at most 1.5 | 0.8043 | deg | ss_cold | schematic | met on the schematic |
| supply_pushing | at most -42 | -44.13 | dBc | ss_cold | schematic | met on the schematic |
| reference_pin_headroom | at least 0.4 | 0.9115 | V | ss_hot | schematic | met on the schematic |
| reference_current | at least 49.5 and at most 50.5 | 50.33 | uA | ff_hot | schematic | met on the schematic |
| main_current_mismatch | at least 15 and at most 18.4 | 16.02 | mA | ss_cold sample 3 | schematic | met on the schematic |
| aux_current_mismatch | at least 0.83 and at most 1.13 | 0.9105 | mA | ss_cold sample 3 | schematic | met on the schematic |
| driver_current_mismatch | at least 5.26 and at most 6.43 | 5.58 | mA | ss_cold sample 1 | schematic | met on the schematic |
| test_readout_mismatch | at most 0 | 0 |  | ss_cold sample 1 | schematic | met on the schematic |
| reference_loop_phase_margin | at least 45 | 53.94 | deg | ff_hot | schematic | met on the schematic |
| reference_start_fast | at most 1 | 0.01616 | % | ss_cold | schematic | met on the schematic |
| reference_start_slow | at most 1 | 7.375e-07 | % | ss_cold | schematic | met on the schematic |
| off_current | at most 10 | 7.309 | uA | ff_hot drive=0 reference=0 | schematic | met on the schematic |
| turn_on_switched_reference | at most 500 | 499.9 | ns | ss_cold drive=0 reference=0 | schematic | met on the schematic |
| turn_on_reference_left_on | at most 500 | 499.9 | ns | ss_cold drive=0 reference=1 | schematic | met on the schematic |
| power_down_isolation | at least 30 | 114.4 | dB | ff_hot drive=1 reference=0 | schematic | met on the schematic |
| turn_off | at most 500 | 37.05 | ns | ss_hot drive=1 reference=0 | schematic | met on the schematic |
| enable_rating | at most 1 | 1.063 |  | ff_hot drive=1 reference=0 | schematic | pending |
| enable_rating_cold | at most 1 | 1.008 |  | ff_hot drive=1 reference=0 temp=-40 | schematic | pending |

Figures that the benches of the same run print beside the rows, at each corner.

| figure | unit | tt | ss_cold | ss_hot | ff_hot |
| --- | --- | --- | --- | --- | --- |
| driver gain drop at the whole amplifier's P1dB | dB | 0.48 | 0.50 | 0.53 | 0.28 |
| supply pushing sideband, 11 MHz tone | dBc | -54.01 | -52.16 | -53.03 | -57.50 |
| supply pushing sideband, 20 MHz tone | dBc | -50.98 | -48.90 | -49.79 | -55.03 |
| supply pushing sideband, 42.5 MHz tone | dBc | -46.65 | -44.13 | -45.12 | -51.36 |
| supply pushing sideband, 82 MHz tone (aim -42, no row) | dBc | -42.58 | -40.19 | -41.30 | -47.25 |

Power-down figures of the same run at each corner.

| figure | unit | tt | ss_cold | ss_hot | ff_hot |
| --- | --- | --- | --- | --- | --- |
| off-state current, reference off | uA | 0.02513 | 0.0002104 | 0.1199 | 7.309 |
| turn-on, reference switched with pa_en | ns | 328.9 | 499.9 | 413 | 216.6 |
| turn-on, reference left on | ns | 328.9 | 499.9 | 413 | 216.6 |
| turn-off to 30 dB of isolation | ns | 19.5 | 30.11 | 37.05 | 18.27 |
| isolation at saturation drive | dB | 114.7 | 125.3 | 127.8 | 114.4 |

Each planted fault, as signoff ran it on a patched copy of the project, with its finding up to the first semicolon.

| fault | status | finding |
| --- | --- | --- |
| decoder_codes_swapped | caught | caught by spec:logic_bench: 128 (at most 0) at tt |
| main_bias_half | caught | caught by spec:quiescent_power: 295.781 mW (at most 200) at tt |
| aux_diode_whole_device | caught | caught by spec:aux_current_mismatch: 0.10542 mA (at least 0.83, at most 1.13) at ss_cold sample 3 |
| level_header_left_out | caught | caught by spec:off_current: 144.524 uA (at most 10) at ff_hot drive=0 reference=0 |
<!-- end results -->

`signoff/pending` lists any row, part or planted fault not built or not met yet, with its
reason. It holds enable_rating and enable_rating_cold, the terminal voltages across the pa_en
edges at ff_hot (design notes, "Terminal voltages across the pa_en edges"). The row
rated_voltage_vswr judges the load scan of `benches/load_scan.sp`
into a 3:1 load at eight phases at ff and -40 C (design notes, "Cascode rating into a 3:1
load"). Every bench of the whole amplifier
simulates the output stage and the driver as drawn and extracted (capacitance only, with their
fingers merged by `make extract`), and the other blocks on their schematics. signoff labels a figure as met on the schematic while
any block of the run is a schematic, and its report's notes name the bias, detector, test mux
and decoder as the blocks simulated from their SPICE netlists.

The extraction sees no resistance or inductance, so the straps that join the output stage's
cascode gate groups, their p and n joint, the vb_cas feed and the decoupling returns are a
hand-written R-L network, `titra_cascode_gate` in `cells/titra.spice`, whose values are
computed beside each element from the drawn geometry. The stage brings each cascode group's
gate and each side's decoupling return out as ports for it. The p and n joint also holds a kit
poly resistor of about 290 ohm a side, so that each side's cascode gates follow about 9% of
their own drain swing and the cascodes keep their gate-drain rating into a 3:1 load.

### Schematic against extracted

Both tables below, the whole amplifier's and the driver's, give figures of the circuit of commit
ce79aa6, which has changed since in the output stage, the driver, the cascode gate network and
the bias generator.

<!-- extraction: written by scripts/extraction_table.py from two signoff runs; do not edit by hand -->
Schematic figures from `signoff sim signoff/titra.toml sweep sparam --schematic --samples 0` on commit ce79aa6, extracted figures from `signoff run signoff/titra.toml` on commit ce79aa6. The extracted netlists are the output stage and the driver as drawn, each with its wiring capacitance, inside the whole amplifier.

| figure | corner | schematic | extracted | change | unit |
| --- | --- | --- | --- | --- | --- |
| gain | tt | 21.56 | 22.71 | +1.15 | dB |
| gain | ss_cold | 22.97 | 24.31 | +1.34 | dB |
| gain | ss_hot | 21.84 | 22.99 | +1.14 | dB |
| gain | ff_hot | 19.36 | 20.33 | +0.97 | dB |
| P1dB | tt | 19.35 | 19.13 | -0.22 | dBm |
| P1dB | ss_cold | 18.02 | 17.78 | -0.24 | dBm |
| P1dB | ss_hot | 17.91 | 17.72 | -0.18 | dBm |
| P1dB | ff_hot | 17.75 | 17.72 | -0.02 | dBm |
| AM-PM | tt | 1.23 | 2.88 | +1.65 | deg |
| AM-PM | ss_cold | 1.43 | 3.13 | +1.70 | deg |
| AM-PM | ss_hot | 1.66 | 1.91 | +0.25 | deg |
| AM-PM | ff_hot | 0.96 | 1.77 | +0.81 | deg |
| drain efficiency | tt | 32.58 | 31.32 | -1.26 | % |
| drain efficiency | ss_cold | 30.47 | 29.20 | -1.27 | % |
| drain efficiency | ss_hot | 29.09 | 27.92 | -1.18 | % |
| drain efficiency | ff_hot | 22.83 | 22.65 | -0.18 | % |
<!-- end extraction -->

<!-- extraction titra_driver: written by scripts/extraction_table.py from two signoff runs; do not edit by hand -->
Schematic figures from `signoff sim signoff/titra_driver.toml driver --schematic --samples 0` on commit ce79aa6, extracted figures from `signoff run signoff/titra_driver.toml` on commit ce79aa6. The schematic run takes the driver and its output-stage load from their schematics, and the extracted run takes both as drawn, with their wiring capacitance.

| figure | corner | schematic | extracted | change | unit |
| --- | --- | --- | --- | --- | --- |
| driver gain | tt | 10.02 | 11.59 | +1.57 | dB |
| driver gain | ss_cold | 10.82 | 12.56 | +1.74 | dB |
| driver gain | ss_hot | 10.16 | 11.79 | +1.63 | dB |
| driver gain | ff_hot | 8.10 | 9.50 | +1.40 | dB |
| driver gain peak | tt | 2.81 | 2.46 | -0.35 | GHz |
| driver gain peak | ss_cold | 2.79 | 2.45 | -0.34 | GHz |
| driver gain peak | ss_hot | 2.79 | 2.44 | -0.36 | GHz |
| driver gain peak | ff_hot | 2.83 | 2.47 | -0.36 | GHz |
<!-- end extraction titra_driver -->

### Drawn output stage

The drawn output stage also has its own configuration, `signoff/titra_output_stage.toml`,
whose row judges the stage's drain efficiency at its own compression on the stage bench. DRC
and LVS of the drawn stage are checks of that configuration.

<!-- results titra_output_stage: written by scripts/results_table.py from a signoff report; do not edit by hand -->
Figures from `signoff run signoff/titra_output_stage.toml` on commit e50d4b0, finished 2026-12-23 18:25 UTC, verdict PASS. Each worst value is signoff's, taken over every corner, condition and sample that the row names, and each status is the one that signoff's report gives the row.

| row | limit | worst | unit | where | from | status |
| --- | --- | --- | --- | --- | --- | --- |
| stage_drain_efficiency | at least 15 | 22.28 | % | ff_hot | extracted | met |

Each planted fault, as signoff ran it on a patched copy of the project, with its finding up to the first semicolon.

| fault | status | finding |
| --- | --- | --- |
| aux_gate_on_main_trunk | caught | caught by lvs:titra_output_stage: nfet_01v8: 2 in the layout, 4 in the schematic (parallel ones as one) |
<!-- end results titra_output_stage -->

### Drawn driver

The drawn driver has its own configuration, `signoff/titra_driver.toml`, with DRC and LVS of
the drawn driver and its bench `benches/driver.sp`. The bench drives the extracted driver
through the input balun into the extracted output stage, on the bias generator's schematic,
with the driver coil. Its rows judge the driver's own voltage gain at 2.45 GHz, the
differential drain voltage over the differential input-pin voltage, and the frequency of that
gain's peak.

<!-- results titra_driver: written by scripts/results_table.py from a signoff report; do not edit by hand -->
Figures from `signoff run signoff/titra_driver.toml` on commit e50d4b0, finished 2026-12-23 18:21 UTC, verdict PASS. Each worst value is signoff's, taken over every corner, condition and sample that the row names, and each status is the one that signoff's report gives the row.

| row | limit | worst | unit | where | from | status |
| --- | --- | --- | --- | --- | --- | --- |
| driver_gain | at least 9 | 9.712 | dB | ff_hot temp=85 | extracted | met |
| driver_peak | at least 2.4 and at most 2.4835 | 2.46 | GHz | ff_hot temp=-40 | extracted | met |

Each planted fault, as signoff ran it on a patched copy of the project, with its finding up to the first semicolon.

| fault | status | finding |
| --- | --- | --- |
| filter_bypassed_to_vb_cas | caught | caught by lvs:titra_driver: in the layout, port vb_cas also has 1 cap_mim_m3_1 top plate, 2 nfet_g5v0d10v5 gate |
<!-- end results titra_driver -->

### Crossing kept as a row

Two crossings are kept as rows of `signoff/titra_crossing.toml`: the stress bench at fast
transistors with high resistors and capacitors, and the readout at ff and 85 C with vdd at
1.98 V and vdd_pa at 3.0 V, where the thick pMOS mirrors have least headroom.

<!-- results titra_crossing: written by scripts/results_table.py from a signoff report; do not edit by hand -->
Figures from `signoff run signoff/titra_crossing.toml` on commit e50d4b0, finished 2026-12-23 18:29 UTC, verdict PASS. Each worst value is signoff's, taken over every corner, condition and sample that the row names, and each status is the one that signoff's report gives the row.

| row | limit | worst | unit | where | from | status |
| --- | --- | --- | --- | --- | --- | --- |
| rated_voltage_passives_high | at most 1 | 0.9999 |  | ff_hot_passives_high temp=85 | schematic | met on the schematic |
| test_readout_low_pa | at most 0 | 0 |  | ff_hot vdd=1.98 vdd_pa=3.0 | schematic | met on the schematic |
<!-- end results titra_crossing -->

### Bias generator and test mode

Each bias branch has a replica of its devices whose current a thick-oxide mirror folds onto a
sense resistor, and the test multiplexer puts one sense voltage at a time on the test pin. A
replica draws current only under its own code and under code 111, which powers every replica
with the pin open, so the replicas cost no quiescent power.

| code | test pin | replicas on |
| --- | --- | --- |
| pa_en low or open, any code | open | none, the amplifier powered down |
| 000 | open | none |
| 001 | vs_main | main |
| 010 | vs_aux | auxiliary |
| 011 | vs_drv | driver |
| 100 | det_out | none |
| 101 | det_ref | none |
| 110 | vs_ref | reference |
| 111 | open | every one |

The readout bench (`benches/readout.sp`) reads the sources unloaded under code 111 and then
steps through the codes in transient with the amplifier at compression, so that each replica
turns on inside its own dwell. The DC readout bench (`benches/readout_dc.sp`) steps the codes
in one `.dc` sweep of the select lines and judges the same tolerances on operating points,
which is how `test_readout_mismatch` runs 20 draws at ss_cold.
`make readout-yield` runs it over 100 draws outside CI and prints the yield.

The reference amplifier that holds the iref pin is a feedback loop. The loop bench
(`benches/loop.py`) breaks it at its sense gate in `.ac` to give the phase margin with the kit
sink and 10 pF on the pin, and ramps every supply from zero in 100 ns and in 1 ms to show that
the currents reach their operating point.

### Power-down

pa_en, active high with a weak pull-down, powers TITRA down when it is low or open. The logic
block drives switches on every bias line, each of the device that its node needs: pfet_01v8 on
the pMOS bank gate, a pfet_01v8 header on the reference amplifier's level branch, nfet_01v8 on
vb_main, vb_aux, vb_drv and vb_det, and nfet_g5v0d10v5 on vb_cas. The driver's line goes first.
The test pin is open and every replica off in power-down, and the iref pin is held at vss. On
pa_en rising, a pulse ended by an RC copy of pa_en boosts the
reference amplifier, clamps the iref pin to a copy of its level and gives vb_aux and vb_cas
fast feeds, so that turn-on is set by design rather than by the reference loop's slew. The
datasheet's section Power-down gives the turn-on plot at every corner and the design notes the
charge budget.

The enable bench (`benches/enable.sp`) runs at every corner at 10 dB below compression with
the reference switched with pa_en and left on, and at saturation drive across both edges. Its
rows are off_current, turn_on_switched_reference, turn_on_reference_left_on,
power_down_isolation, turn_off, enable_rating and enable_rating_cold. The results section gives
their figures by corner.

### Model, decoder and planted faults

The model bench (`benches/model.py`) runs its own power sweep of the whole amplifier at each
corner, from -34 dBm to 9 dBm available input power, fits the AM-AM and AM-PM model of
`titra/model.py` to it, and drives the model with an IEEE 802.11a 54 Mb/s frame from
`titra/ofdm.py` to find the average output power at -25 dB and -28 dB EVM. It also finds the
model's compression point with the sweep's own P1dB code. The datasheet gives the model's
equations and its parameters at each corner.

The logic bench (`benches/logic.py`) synthesizes the decoder's RTL onto sky130_fd_sc_hd and
runs the self-checking testbench `benches/titra_test_decoder_tb.sv` in Icarus on the RTL and
on that netlist, over every code entered from every other code and through a power-up with
the select lines held only by their pull-downs. The flow bench (`benches/flow.py`) takes the
decoder through the stock OpenROAD flow on sky130hd with `scripts/decoder_flow.sh`, times it
with OpenSTA at the slow and the fast Liberty corner with a 5% derate, and counts routing DRC
violations, antenna violations and unrouted nets.

Each planted fault is a patch in `tests/faults/` that signoff applies to a copy of the
project. signoff's finding on each stands under the results table of its configuration.

| fault | slip | row or check that catches it |
| --- | --- | --- |
| main_bias_half | main bias diode drawn at half its width | quiescent_power |
| aux_diode_whole_device | auxiliary bias diode drawn as the whole auxiliary device, so that the auxiliary pair carries a tenth of its current | aux_current_mismatch |
| decoder_codes_swapped | decoder codes 001 and 010 exchanged in the RTL | logic_bench |
| level_header_left_out | the reference amplifier's level branch fed from vdd without its header | off_current |
| aux_gate_on_main_trunk | auxiliary gate feed drawn onto the main gate trunk, in `signoff/titra_output_stage.toml` | LVS |
| filter_bypassed_to_vb_cas | driver's cascode gate spine strapped to the vb_cas head of its filter resistor, in `signoff/titra_driver.toml` | LVS |

## Run time

<!-- bench times: written by scripts/timings.py bench; do not edit by hand -->
CPU time of `signoff sim CONFIG BENCH --corner tt` on commit 5f4c2b1, one bench at a time on 8 cores. The runs are every tt run of the bench's rows, mismatch samples included, for quiescent and readout every ss_cold run, where their mismatch rows sit, and for titra_crossing the runs at its corners.

| configuration | bench | runs | CPU s | CPU s a run | planned CPU s a run | wall s |
| --- | --- | --- | --- | --- | --- | --- |
| titra | sparam | 3 | 24 | 8 | 20 | 15 |
| titra | kick | 2 | 75 | 38 | 30 | 43 |
| titra | sweep | 6 | 1435 | 239 | 240 | 254 |
| titra | stress | 2 | 42 | 21 | 40 | 25 |
| titra | quiescent | 5 | 29 | 6 | 20 | 11 |
| titra | detector | 20 | 1221 | 61 | 60 | 191 |
| titra | readout | 5 | 1549 | 310 | 200 | 321 |
| titra | model | 1 | 232 | 232 | 300 | 231 |
| titra | logic | 1 | 3 | 3 | 20 | 2 |
| titra | flow | 1 | 73 | 73 | 300 | 69 |
| titra | pushing | 1 | 138 | 138 | none | 137 |
| titra_output_stage | stage | 1 | 69 | 69 | 105 | 68 |
| titra_driver | driver | 1 | 12 | 12 | 20 | 12 |
| titra_crossing | stress | 2 | 51 | 26 | 40 | 31 |
| titra_crossing | readout | 1 | 194 | 194 | 200 | 193 |
<!-- end bench times -->

The readout holds 1.3 us of transient at a 10 ps step with the amplifier at compression,
300 ns of start-up, code 111 and code 000, then six codes of 150 ns, the auxiliary code's
250 ns, on both drawn blocks and the cascode gate network. Its mismatch row runs on the DC
readout instead, 20 operating-point draws at ss_cold.

<!-- ci time: written by scripts/timings.py ci; do not edit by hand -->
A whole `bash .ci/run` in a fresh clone of commit e50d4b0 with an empty HOME took 40.5 minutes of wall time on 8 cores and 268 CPU minutes, user and system, timed with `/usr/bin/time -f 'wall %e user %U sys %S'`.
<!-- end ci time -->

Both figures are over the budgets that CI must stay within, 25 minutes of wall time and 180
CPU minutes. The enable bench,
with thirteen runs and a planted fault, is new since commit a0b4336, whose run took 17.5
minutes, and how the growth splits among the benches was not measured. The per-bench CPU table above is from commit 5f4c2b1 and was not
regenerated, because the run of `scripts/timings.py bench` on commit d15826e stopped at the
stage bench, whose deck had not yet been given the bias block's enable ports.

## Sign-off

`signoff` is a tool the project needs. It is installed on the machine image and is not part
of this repository. `signoff run signoff/titra.toml` runs every bench at the corners of the
specification and judges each figure against the locked limits in `signoff/titra.limits.toml`.
Its last line is the verdict, and only SIGNOFF PASS is signed off. A row or part that is not
met or not built yet stands in `signoff/pending` with its reason, and while one does the
verdict is at best SIGNOFF OPEN.

The results tables above come from `make test` in a fresh clone of commit e50d4b0 with an
empty HOME, the run whose wall time the run-time section gives. titra_output_stage,
titra_driver and titra_crossing gave SIGNOFF PASS. titra gave SIGNOFF OPEN, because its rows
enable_rating and enable_rating_cold stand in `signoff/pending`, and every other row of it was
met. `signoff run --release` last gave SIGNOFF PASS for all four configurations on commits
86e1153 and fde92f2, before the bias generator was repaired, and has not been run since,
because the pending list is not empty.

The benches need ngspice, Yosys with its built-in `read_slang`, Icarus Verilog, OpenROAD with
OpenROAD-flow-scripts at `$FLOW_HOME`, Magic and the SKY130 kit at `$PDK_ROOT`, all from the
machine image, and the Python packages of `requirements.txt`. `.ci/run` fails at once if a
tool is missing.

## Use

| command | what it does |
| --- | --- |
| `make` | installs the Python packages, rebuilds the decoder netlist and the extracted output stage, and runs the whole circuit at tt, printing gain, P1dB, AM-PM, drain efficiency and quiescent power |
| `make layout` | draws the output stage and the driver in Magic from `layout/titra_output_stage.tcl` and `layout/titra_driver.tcl` into `build/layout/` |
| `make extract` | extracts both drawn blocks through `signoff extract` and merges their parallel fingers into `build/extracted/titra_output_stage.merged.spice`, the netlist that every bench simulates, and `build/extracted/titra_driver.merged.spice`, which the driver bench simulates |
| `make test` | installs the Python packages, rebuilds the decoder netlist and the extracted output stage, runs the measurement tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |
| `make readout-yield` | runs the DC readout over 100 mismatch draws at ss_cold and prints the yield and each failing draw's worst current (outside CI) |
| `make offset-gm` | runs the sweep at tt and ff_hot with the auxiliary pair as designed and, in a copy, held off, and prints P1dB, AM-PM and the gain droop of both (outside CI) |
| `make crossings` | runs the shortest bench of each block at the crossings of the specification's ranges and prints a table (outside CI) |
| `make flow` | takes the decoder through the stock OpenROAD flow on sky130hd into `build/flow`, as the flow bench does in its own folder (outside CI) |
| `make datasheet` | writes the generated tables of `doc/datasheet.rst` and its plots `doc/datasheet_*.png` from the last `signoff run` of `signoff/titra.toml` and `signoff/titra_output_stage.toml` (outside CI) |

`.ci/run` calls `make test`.

`make` runs at tt without mismatch samples, so the mismatch rows, whose limits are set for
ss_cold, are left to `make test`. The results section gives the figures that it prints, at tt,
from the whole run.

## Layout of the repository

| folder | content |
| --- | --- |
| `cells/` | one SPICE subcircuit a block, and the top level `titra.spice` with its wire loads |
| `layout/` | the Magic scripts that draw the output stage and the driver |
| `rtl/` | the test-mode decoder in SystemVerilog |
| `flow/` | the decoder's OpenROAD flow configuration, its constraints and the per-corner timing script |
| `benches/` | ngspice decks, the bench passives, the scripts that measure them, the command benches of the model, the logic and the flow, and the decoder's testbench |
| `titra/` | measurements in Python (raw files, harmonics, sweep, S-parameters, kick, detector, readout, stress, supply pushing, reference loop), the AM-AM and AM-PM model, and the OFDM generator and EVM measurement with its 64-QAM constellation file |
| `scripts/` | the decoder's netlist generator and flow script, the typical-corner summary, the offset-gm comparison, the crossing runs, the layout picture, the README's generated tables and the datasheet's tables and plots |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `crossings/` | the configuration of the crossing corners, kept out of `signoff/` so that CI does not run it |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | datasheet with its plots, design review, design notes and the layout picture |

## Device conventions

Every MOSFET's junction areas and perimeters follow the kit's xschem formula, with W the total
width in um and nf the number of fingers:

| parameter | value |
| --- | --- |
| ad | int((nf + 1) / 2) W / nf 0.29 |
| as | int((nf + 2) / 2) W / nf 0.29 |
| pd | 2 int((nf + 1) / 2) (W / nf + 0.29) |
| ps | 2 int((nf + 2) / 2) (W / nf + 0.29) |

The kit's models use `permod = 1`, so pd and ps include the gate-side edge of each diffusion.
`tests/test_cells.py` checks every MOSFET in `cells/`. Every MIM capacitor is a unit of at most
30 x 30 um, the largest that the layout generator draws, repeated with `m` on the kit device,
because the kit's model takes `mult` only into its mismatch term.
