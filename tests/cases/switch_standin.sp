* stand-in ipg_cell for the switching bench, every charge known by construction
.subckt ipg_cell VDD VSS OUT VBP VBN SP SN

* path currents linear in the switch inputs, so a slot of 1 ns between the 50%
* points of linear edges carries exactly the DC current times 1 ns
Bp VDD OUT I = {standin_ip} * (V(VDD) - V(SP)) / V(VDD)
Bn OUT VSS I = {standin_in} * (V(SN) - V(VSS)) / V(VDD)

* extra charge into OUT on each turn-on edge, none on the turn-off edge
Bqp VDD OUT I = {standin_qp} * max(-ddt(V(SP)), 0) / V(VDD)
Bqn OUT VSS I = {standin_qn} * max(ddt(V(SN)), 0) / V(VDD)

* standby current into OUT
Bleak VDD OUT I = {standin_leak}

* gate lines coupled to nodes that follow the switch inputs
Esp swp VSS SP VSS 1
Esn swn VSS SN VSS 1
Cp VBP swp {standin_cp}
Cn VBN swn {standin_cn}

* inner nodes the benches probe
Rp VBP VSS 1e12
Rn VBN VSS 1e12
Rpx px VSS 1e12
Rny ny VSS 1e12
.ends
