* stand-in ipg_cell: path currents linear in the gate lines, 220 uA at standin_vbp0 and standin_vbn0
.subckt ipg_cell VDD VSS OUT VBP VBN SP SN
Bp VDD OUT I = {standin_sense} * 220u * (1 + {standin_gain_p} * ({standin_vbp0} - V(VBP))) * (V(SP) < 0.5 * V(VDD) ? 1 : 0)
Bn OUT VSS I = {standin_sense} * 220u * (1 + {standin_gain_n} * (V(VBN) - {standin_vbn0})) * (V(SN) > 0.5 * V(VDD) ? 1 : 0)

* inner nodes the benches probe, a fixed step from OUT
Bpx px VSS V = V(OUT) + {standin_cell_px_step}
Bny ny VSS V = V(OUT) - {standin_cell_ny_step}
Rp VBP VSS 1e12
Rn VBN VSS 1e12
.ends
