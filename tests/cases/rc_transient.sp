* generates rc_transient.raw and its binary twin rc_transient_binary.raw, a 10 MHz sine into an RC low-pass inside a two-level hierarchy
.subckt stage in out
x1 in mid half
rout mid out 500
.ends
.subckt half a b
r1 a b 500
.ends
vsrc src 0 sin(0 1 10meg)
vpa vdd 0 dc 3.3
rpa vdd 0 1k
xdut src load stage
cload load 0 15.9p
.control
set num_threads=1
tran 2n 600n
linearize
write rc_transient_binary.raw v(src) v(load) i(vpa) v(xdut.mid)
set filetype=ascii
write rc_transient.raw v(src) v(load) i(vpa) v(xdut.mid)
.endc
.end
