TITRA power-down and turn-on through pa_en
.include benches/amplifier.inc

* A row sets drive and reference, and the values here serve a run by hand. drive 0 is the
* back-off run, which starts in power-down, raises pa_en at 300 ns and ends at 1300 ns. drive 1
* is the saturation run, which starts on, drops pa_en at 100 ns, raises it again at 600 ns and
* ends at 1100 ns. reference 0 switches the sink's feed with pa_en, and reference 1 leaves it on.
* benches/post.py reads the same times.
.param drive=0
.param reference=0
.param saturation={drive > 0.5 ? 1 : 0}
* back-off at -12.7 dBm as on the pushing bench, and saturation drive at 5.3 dBm as on the
* stress bench, both as available power
.param level={saturation ? 5.3 : -12.7}
.param amplitude={sqrt(0.4*pwr(10, level/10))}
.param first_edge={saturation ? 100n : 300n}
.param second_edge=600n
.param start_level={saturation ? vdd : 0}
.param middle_level={saturation ? 0 : vdd}

bsource s0 0 v = {amplitude} * sin(2*pi*2.45e9*time)
rsource s0 src 50
rload load 0 50
vsel0 sel0_drive 0 0
vsel1 sel1_drive 0 0
vsel2 sel2_drive 0 0
* pa_en with 1 ns edges
vpa_en pa_en_drive 0 pwl(0 {start_level} {first_edge} {start_level} {first_edge + 1n} {middle_level}
+ {second_edge} {middle_level} {second_edge + 1n} {vdd})
vreference reference_flag 0 {reference}
vdrive drive_flag 0 {saturation}

.save v(load) v(s0) v(pa_en) i(vvdd) i(vpabias) i(vpa) i(v.xsink.vmeter)
* every node that the terminal-voltage measurement reads, as
* python3 -m titra.stress benches/amplifier.inc --cells cells/titra_*.spice KIT_CELLS --nodes
* lists them, which tests/test_enable.py checks
.save v(drvn) v(drvp) v(inn) v(inp) v(iref) v(outn) v(outp) v(pa_en)
.save v(sel0) v(sel1) v(sel2) v(test) v(vdd) v(vpabias) v(xdut.boost) v(xdut.boost_b)
.save v(xdut.cas_n1) v(xdut.cas_n2) v(xdut.cas_n3) v(xdut.cas_n4) v(xdut.cas_p1) v(xdut.cas_p2) v(xdut.cas_p3) v(xdut.cas_p4)
.save v(xdut.cas_return_n) v(xdut.cas_return_p) v(xdut.det_out) v(xdut.det_ref) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3)
.save v(xdut.en4) v(xdut.en5) v(xdut.en_b0) v(xdut.en_b1) v(xdut.en_b2) v(xdut.en_b3) v(xdut.en_b4) v(xdut.en_b5)
.save v(xdut.g_n) v(xdut.g_p) v(xdut.on_delayed) v(xdut.power_off) v(xdut.power_on) v(xdut.replica0) v(xdut.replica1) v(xdut.replica2)
.save v(xdut.replica3) v(xdut.replica_b0) v(xdut.replica_b1) v(xdut.replica_b2) v(xdut.replica_b3) v(xdut.tap_n) v(xdut.tap_p) v(xdut.vb_aux)
.save v(xdut.vb_cas) v(xdut.vb_det) v(xdut.vb_drv) v(xdut.vb_main) v(xdut.vs_aux) v(xdut.vs_drv) v(xdut.vs_main) v(xdut.vs_ref)
.save v(xdut.xbias.amplifier_load) v(xdut.xbias.amplifier_tail) v(xdut.xbias.aux_boost) v(xdut.xbias.aux_replica) v(xdut.xbias.aux_sense) v(xdut.xbias.aux_top) v(xdut.xbias.bank_off_gate) v(xdut.xbias.boost_b_gate)
.save v(xdut.xbias.boost_gate) v(xdut.xbias.cascode_boost) v(xdut.xbias.cascode_boost_gate) v(xdut.xbias.clamp) v(xdut.xbias.drv_sense) v(xdut.xbias.drv_top) v(xdut.xbias.feed_boost) v(xdut.xbias.hold_gate)
.save v(xdut.xbias.hold_supply) v(xdut.xbias.input_level) v(xdut.xbias.level_supply) v(xdut.xbias.main_sense) v(xdut.xbias.main_top) v(xdut.xbias.miller_plate) v(xdut.xbias.mirror_gate) v(xdut.xbias.off_gate)
.save v(xdut.xbias.on_gate) v(xdut.xbias.plate_hold) v(xdut.xbias.plate_series) v(xdut.xbias.ra) v(xdut.xbias.ra_gate) v(xdut.xbias.ra_hold) v(xdut.xbias.ra_off) v(xdut.xbias.rac)
.save v(xdut.xbias.rc) v(xdut.xbias.rcc) v(xdut.xbias.rd) v(xdut.xbias.rd_gate) v(xdut.xbias.rd_hold) v(xdut.xbias.rd_off) v(xdut.xbias.rdc) v(xdut.xbias.reference_cascode)
.save v(xdut.xbias.reference_sense_drain) v(xdut.xbias.reference_switched) v(xdut.xbias.rm) v(xdut.xbias.rm_gate) v(xdut.xbias.rm_hold) v(xdut.xbias.rm_off) v(xdut.xbias.rmc) v(xdut.xbias.sense_cascode)
.save v(xdut.xbias.sense_feed) v(xdut.xbias.stage_off_gate) v(xdut.xbias.vb_feed) v(xdut.xdecoder.net00) v(xdut.xdecoder.net01) v(xdut.xdecoder.net02) v(xdut.xdecoder.net03) v(xdut.xdecoder.x10.a_113_47#)
.save v(xdut.xdecoder.x11.a_113_297#) v(xdut.xdecoder.x11.a_199_47#) v(xdut.xdecoder.x12.a_113_47#) v(xdut.xdecoder.x13.a_109_297#) v(xdut.xdecoder.x13.a_191_297#) v(xdut.xdecoder.x13.a_297_297#) v(xdut.xdecoder.x15.a_113_297#) v(xdut.xdecoder.x15.a_199_47#)
.save v(xdut.xdecoder.x16.a_113_47#) v(xdut.xdecoder.x17.a_109_297#) v(xdut.xdecoder.x17.a_193_297#) v(xdut.xdecoder.x19.a_109_297#) v(xdut.xdecoder.x19.a_193_297#) v(xdut.xdecoder.x21.a_109_297#) v(xdut.xdecoder.x23.a_109_297#) v(xdut.xdecoder.x25.a_109_297#)
.save v(xdut.xdecoder.x27.a_27_47#) v(xdut.xdecoder.x3.a_109_47#) v(xdut.xdecoder.x3.a_193_47#) v(xdut.xdecoder.x5.a_109_297#) v(xdut.xdecoder.x5.a_191_297#) v(xdut.xdecoder.x5.a_297_297#) v(xdut.xdecoder.x7.a_113_47#) v(xdut.xdecoder.x8.a_109_47#)
.save v(xdut.xdecoder.x8.a_181_47#) v(xdut.xdecoder.x8.a_27_47#) v(xdut.xdetector.bias) v(xdut.xdetector.gate_n) v(xdut.xdetector.gate_p) v(xdut.xdetector.level) v(xdut.xdetector.middle_n) v(xdut.xdetector.middle_p)
.save v(xdut.xdetector.mirror) v(xdut.xdetector.peak) v(xdut.xdetector.replica) v(xdut.xdriver.cas) v(xdut.xdriver.cd_n) v(xdut.xdriver.cd_p) v(xdut.xdriver.g_n) v(xdut.xdriver.g_p)
.save v(xdut.xoutput.cs_n) v(xdut.xoutput.cs_p) v(xdut.xoutput.ga_n) v(xdut.xoutput.ga_p) v(xdut.xoutput.gm_n) v(xdut.xoutput.gm_p) v(xdut.xoutput.snubber_n) v(xdut.xoutput.snubber_p)
.save v(xdut.xoutput.stabilize) v(xsink.diode) v(xsink.drain)
.control
* In the switched case the sink's feed follows pa_en, 50 uA at vdd, so that the reference is
* off at the operating point of a run that starts in power-down.
let enable_wave = @vpa_en[pwl]
let feed_wave = enable_wave
let full = @vvdd[dc]
let left_on = @vreference[dc]
if left_on < 0.5
  let index = 1
  while index < length(enable_wave)
    let feed_wave[index] = 50u * enable_wave[index] / full
    let index = index + 2
  end
  alter @i.xsink.ifeed[pwl] = feed_wave
end
let saturated = @vdrive[dc]
let stop_time = 1300n - 200n * saturated
* The back-off run takes 20 ps steps, 20 a carrier cycle, since its figures are read against its
* own settled values, and the saturation run 10 ps for the terminal voltages' peaks.
let step = 20p - 10p * saturated
tran $&step $&stop_time 0 $&step
* The saturation run keeps every node for the terminal voltages, about 150 MB in binary.
if saturated > 0.5
  write enable.raw
else
  write enable.raw v(load) v(s0) v(pa_en) i(vvdd) i(vpabias) i(vpa) i(v.xsink.vmeter)
end
.endc
.end
