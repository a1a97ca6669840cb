* stand-in ipg_cell: ideal path currents set by standin_ip and standin_in
.subckt ipg_cell VDD VSS OUT VBP VBN SP SN
Bp VDD OUT I = {standin_ip} * (V(SP) < 0.5 * V(VDD) ? 1 : 0)
Bn OUT VSS I = {standin_in} * (V(SN) > 0.5 * V(VDD) ? 1 : 0)
Rp VBP VSS 1e12
Rn VBN VSS 1e12
Rpx px VSS 1e12
Rny ny VSS 1e12
.ends
