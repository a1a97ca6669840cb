* stand-in ipg_bias: levels, line capacitance, both level loops and supply current set by parameters
.subckt ipg_bias VDD VSS IBIAS VREF VBP_BIG VBP_SMALL VBN_BIG VBN_SMALL VSTARVE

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

* master, feeds, cascodes and tails
Rib IBIAS VSS {standin_ibias / 20u}
Vnmg nmg VSS {standin_nmg}
Vnc0 nc0 VSS {standin_nc0}
Vncf ncf VSS {standin_ncf}
Vncp ncp VSS {standin_ncp}
Vpm VDD pm {standin_vsgp}
Vtailn tailn VSS {standin_tailn}
Vtailp tailp VSS {standin_tailp}

* KLU cannot place a nodeset on a node with no conductance of its own, so
* every node that the bench starts and a source holds has a resistor too.
* pm's goes to VDD to keep it out of the supply current.
Rnmg nmg VSS 1meg
Rnc0 nc0 VSS 1meg
Rncf ncf VSS 1meg
Rncp ncp VSS 1meg
Rpm pm VDD 1meg
Rtailn tailn VSS 1meg
Rtailp tailp VSS 1meg

* Level loops: an integrator holds nz, and another pz, on VREF plus an
* offset, with a second pole at the held node. The leak gives each
* integrator a DC gain.
Bngm VSS vbnd I = {standin_n_gm} * (V(nz) - V(VREF) - {standin_n_offset})
Cnint vbnd VSS {standin_n_cint}
Rnleak vbnd VSS {standin_n_rleak}
Bnz nzo VSS V = {standin_nz0} - V(vbnd)
Rnp2 nzo nz 1k
Cnp2 nz VSS {standin_n_cp2}
Bpgm VSS vbpd I = {standin_p_gm} * (V(pz) - V(VREF) - {standin_p_offset})
Cpint vbpd VSS {standin_p_cint}
Rpleak vbpd VSS {standin_p_rleak}
Bpz pzo VSS V = {standin_pz0} - V(vbpd)
Rpp2 pzo pz 1k
Cpp2 pz VSS {standin_p_cp2}

* The bench sets a start on the loops' mirror nodes, and ngspice in HSPICE
* mode stops at a nodeset on a node that does not exist.
Ro1 VDD o1 1meg
Ro2 VDD o2 1meg

* diode drains a fixed step from the held nodes
Bpx px VSS V = V(pz) + {standin_px_step}
Bny ny VSS V = V(nz) - {standin_ny_step}
Rpx px VSS 1meg
Rny ny VSS 1meg

* supply current besides the reference
Bidd VDD VSS I = {standin_idd}
.ends
