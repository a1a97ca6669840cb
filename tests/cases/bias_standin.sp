* stand-in ipg_bias: levels, line capacitance, loop and supply current set by parameters
.subckt ipg_bias VDD VSS IBIAS VBP_BIG VBP_SMALL VBN_BIG VBN_SMALL VSTARVE

* lines and VSTARVE scale with the supply, so that they ramp with it
Bpb pb VSS V = {standin_vbp_big} * V(VDD, VSS) / {standin_vdd}
Bps ps VSS V = {standin_vbp_small} * V(VDD, VSS) / {standin_vdd}
Bnb nb VSS V = {standin_vbn_big} * V(VDD, VSS) / {standin_vdd}
Bns ns VSS V = {standin_vbn_small} * V(VDD, VSS) / {standin_vdd}
Bst st VSS V = {standin_vstarve} * V(VDD, VSS) / {standin_vdd}
Rpb pb VBP_BIG {standin_r}
Rps ps VBP_SMALL {standin_r}
Rnb nb VBN_BIG {standin_r}
Rns ns VBN_SMALL {standin_r}
Rst st VSTARVE {standin_r}
Cpb VBP_BIG VSS {standin_cpb}
Cps VBP_SMALL VSS {standin_cps}
Cnb VBN_BIG VSS {standin_cnb}
Cns VBN_SMALL VSS {standin_cns}
Cst VSTARVE VSS {standin_cst}

* mirror gates and feed drains
Rib IBIAS VSS {standin_vgn / 20u}
Vpm VDD pm {standin_vsgp}
Vvbpd vbpd VSS {standin_vbpd}
Vtail tail VSS {standin_tail}
Vny ny VSS {standin_ny}

* Level loop: an integrator holds nz on vref plus an offset, with a second
* pole at nz. The leak gives the integrator a DC gain.
Rv1 VDD vref {0.6 * standin_rdiv}
Rv2 vref VSS {0.4 * standin_rdiv}
Bgm VSS vbnd I = {standin_gm} * (V(nz) - V(vref) - {standin_offset})
Cint vbnd VSS {standin_cint}
Rleak vbnd VSS {standin_rleak}
Bnz nzo VSS V = {standin_nz0} - V(vbnd)
Rp2 nzo nz 1k
Cp2 nz VSS {standin_cp2}

* supply current besides the divider's
Bidd VDD VSS I = {standin_idd}
.ends
