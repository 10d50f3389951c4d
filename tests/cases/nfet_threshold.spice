* sky130_fd_pr__nfet_01v8 threshold by constant current
.include {models}
.temp {temp}
vd d 0 {drain}
vg g 0 0
vs s 0 0
vb b 0 0
X1 d g s b sky130_fd_pr__nfet_01v8 w={width} l={length}
.control
set numdgt=12
dc vg 0 {vdd} 0.001
meas dc vth when i(vd)={current}
let vela_vth = vth
print vela_vth
.endc
.end
