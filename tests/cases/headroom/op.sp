libhush op case: two margin probes
.control
let margin_mb2c_mv = (abs(@m.xdut.xbias.xmb2c.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmb2c.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
let margin_m4p_mv = (abs(@m.xdut.xcore.xota1.xm4p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xota1.xm4p.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
.endc
.end
