TITRA test-pin readout at DC, each code's operating point through the multiplexer into the tester channel
.include benches/amplifier.inc

vsource s0 0 0
rsource s0 src 50
rload load 0 50

* the tester's select drivers, stepped through codes 000 to 111 by one sweep of vcode
vcode code 0 0
bsel0 sel0_drive 0 v = 1.8*(floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2))
bsel1 sel1_drive 0 v = 1.8*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bsel2 sel2_drive 0 v = 1.8*floor((v(code)+0.5)/4)
vpa_en pa_en_drive 0 {vdd}

.save v(test) v(code) v(xdut.vs_main) v(xdut.vs_aux) v(xdut.vs_drv) v(xdut.vs_ref) v(xdut.det_out) v(xdut.det_ref)
.save @m.xdut.xoutput.xmmp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xoutput.xmmn.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xoutput.xmap.msky130_fd_pr__nfet_01v8[id] @m.xdut.xoutput.xman.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xdriver.xmdp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdriver.xmdn.msky130_fd_pr__nfet_01v8[id]
.save i(v.xsink.vmeter)
.save @m.xdut.xbias.xmrm.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmra.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmrd.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xbias.xmhm2.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xbias.xmha2.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xbias.xmhd2.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xdut.xbias.xmpr.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbias.xmpref.msky130_fd_pr__pfet_01v8_lvt[id]
.save v(xdut.xbias.mirror_gate) v(iref) v(xdut.xbias.rmc) v(xdut.xbias.rac) v(xdut.xbias.rdc) v(xdut.xbias.reference_sense_drain) v(xdut.xbias.reference_cascode) v(xdut.xbias.rm) v(xdut.xbias.rd) v(xdut.xbias.ra) v(xdut.vb_main) v(xdut.vb_drv) v(xdut.vb_aux) v(xdut.xbias.main_sense) v(xdut.xbias.sense_cascode) v(xdut.xbias.drv_sense) v(xdut.xbias.aux_sense) v(xdut.xbias.main_top) v(xdut.xbias.drv_top) v(xdut.xbias.aux_top) v(xdut.xbias.reference_cascode) v(xdut.xbias.input_level) v(vdd) v(vpabias) v(xdut.xdriver.g_p) v(xdut.vb_drv) v(xdut.xbias.rd_gate) v(xdut.xoutput.gm_p) v(xdut.vb_main) v(xdut.xbias.rm_gate)
.save @m.xdut.xoutput.xmcp1.msky130_fd_pr__nfet_g5v0d10v5[id] v(xdut.xoutput.cs_p) v(xdut.xdriver.cd_p)
.control
dc vcode 0 7 1
set filetype=ascii
write readout_dc.raw
.endc
.end
