* ipg_cell switching bench: slot charge, gate-line kick and edge spike of each path
.param vsup={vdd}
Vdd vdd 0 {vsup}
Vss vss 0 0

* 20 uA reference and long-channel feed mirrors, as in the unit bench
Iref vdd md 20u
XMmaster md md vss vss sky130_fd_pr__nfet_01v8 w={feedn_w} l={feedn_l} nf=1
XMfeedp vbp md vss vss sky130_fd_pr__nfet_01v8 w={feedn_w} l={feedn_l} nf=1
XMfeedn pm md vss vss sky130_fd_pr__nfet_01v8 w={feedn_w} l={feedn_l} nf=1
XMpmaster pm pm vdd vdd sky130_fd_pr__pfet_01v8 w={unitfeedp_w} l={unitfeedp_l} nf=1
XMpfeed vbn pm vdd vdd sky130_fd_pr__pfet_01v8 w={unitfeedp_w} l={unitfeedp_l} nf=1

* line diodes of the unit bench, level trim included
.param level_l=22.5
XRlevel vbn nz vss sky130_fd_pr__res_high_po_0p35 l={level_l}
XMnswitch nz vdd ny vss sky130_fd_pr__nfet_01v8_lvt w={nsw_w} l={nsw_l} nf=1
XMnsink ny vbn vss vss sky130_fd_pr__nfet_01v8 w={sink_w} l={sink_l} nf=1
* source finger literal for its model bin, as in the unit bench
XMpsource px vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.02 l=0.18 nf=1
XMpswitch vbp vss px vdd sky130_fd_pr__pfet_01v8 w={psw_w} l={psw_l} nf=1

* Ideal copies of the diode levels feed every cell, so the diodes never see a
* kick. The meters sit in the two lines that a turn-on kicks.
Ebp lbp 0 vbp 0 1
Ebn lbn 0 vbn 0 1
Vkickp lbp gbp 0
Vkickn lbn gbn 0

* one 1 ns slot between the 50% points, 100 ps edges whose corners are breakpoints
Vsp sp 0 PWL(0 {vsup} 2.95n {vsup} 3.05n 0 3.95n 0 4.05n {vsup})
Vsn sn 0 PWL(0 0 2.95n 0 3.05n {vsup} 3.95n {vsup} 4.05n 0)

* devices under test, each with its own meter at OUT
Xpdut vdd vss outp gbp lbn sp vss ipg_cell
Xndut vdd vss outn lbp gbn vdd sn ipg_cell
Voutp outp padp 0
Voutn outn padn 0

* pad, DC block and 50 ohm for each, OUT held near 0.4 VDD by the
* Thevenin equivalent of the output divider
Vmid mid 0 {0.4*vsup}
Cpadp padp 0 0.5p
Cblockp padp loadp 1n
Rloadp loadp 0 50
Rbiasp padp mid 12k
Cpadn padn 0 0.5p
Cblockn padn loadn 1n
Rloadn loadn 0 50
Rbiasn padn mid 12k

* DC currents of both paths at OUT = 0.4 VDD
Xpdc vdd vss outpdc lbp lbn vss vss ipg_cell
Xndc vdd vss outndc lbp lbn vdd vdd ipg_cell
Vpdc outpdc 0 {0.4*vsup}
Vndc outndc 0 {0.4*vsup}

.control
tran 10p 7n 0 10p

* windows in ns
*   standby       2.0 to 2.9     before the turn-on edge starts at 2.95
*   slot charge   2.9 to 6.0     settled, 1.95 ns after the turn-off edge ends
*   kick          2.9 to 3.9     up to just before the turn-off edge
*   plateau       3.25 to 3.75   central half of the slot
*   spike         2.95 to 4.05   start of the turn-on edge to end of the turn-off edge
meas tran i_p_dc find i(vpdc) at=2.9n
meas tran i_n_dc find i(vndc) at=2.9n
meas tran i_p_idle avg i(voutp) from=2n to=2.9n
meas tran i_n_idle avg i(voutn) from=2n to=2.9n
meas tran i_kickp_idle avg i(vkickp) from=2n to=2.9n
meas tran i_kickn_idle avg i(vkickn) from=2n to=2.9n

* charges net of standby, positive where the path drives OUT its own way
let i_p_net = i(voutp) - i_p_idle
let i_n_net = i_n_idle - i(voutn)
let i_kickp_net = i(vkickp) - i_kickp_idle
let i_kickn_net = i(vkickn) - i_kickn_idle
meas tran q_p_slot integ i_p_net from=2.9n to=6n
meas tran q_n_slot integ i_n_net from=2.9n to=6n
meas tran q_kickp integ i_kickp_net from=2.9n to=3.9n
meas tran q_kickn integ i_kickn_net from=2.9n to=3.9n
meas tran v_p_plateau avg v(loadp) from=3.25n to=3.75n
meas tran v_n_plateau avg v(loadn) from=3.25n to=3.75n
meas tran v_p_top max v(loadp) from=2.95n to=4.05n
meas tran v_n_bottom min v(loadn) from=2.95n to=4.05n
meas tran px_on_v find v(xpdc.px) at=2.9n
meas tran ny_on_v find v(xndc.ny) at=2.9n
meas tran vbp_v find v(lbp) at=2.9n
meas tran vbn_v find v(lbn) at=2.9n

* 1 uA for 1 ns is 1 fC
let i_p_dc_ua = i_p_dc * 1e6
let i_n_dc_ua = -i_n_dc * 1e6
let i_p_idle_na = i_p_idle * 1e9
let i_n_idle_na = i_n_idle * 1e9
let q_p_fc = q_p_slot * 1e15
let q_n_fc = q_n_slot * 1e15
let q_p_err_pct = 100 * (q_p_fc / i_p_dc_ua - 1)
let q_n_err_pct = 100 * (q_n_fc / i_n_dc_ua - 1)
let pn_charge_delta_pct = 100 * (q_p_fc / q_n_fc - 1)
let pn_charge_pct = abs(pn_charge_delta_pct)
if q_p_fc <= 0 | q_n_fc <= 0
  echo switch: a path moves charge the wrong way, pn_charge_pct set to 1000
  let pn_charge_pct = 1000
end
let kick_p_fc = abs(q_kickp) * 1e15
let kick_n_fc = abs(q_kickn) * 1e15
let plateau_p_mv = v_p_plateau * 1e3
let plateau_n_mv = v_n_plateau * 1e3
let spike_p_mv = abs(v_p_top - v_p_plateau) * 1e3
let spike_n_mv = abs(v_n_plateau - v_n_bottom) * 1e3

* A measure or division that fails leaves its name undefined, and ngspice goes
* on. The sum of every figure is then not made either, so nothing is printed
* and the run ends with exit status 1. Each partial sum has a name of its own,
* because a let that fails keeps the value its name held before.
let figures_dc = i_p_dc_ua + i_n_dc_ua + i_p_idle_na + i_n_idle_na + q_p_fc + q_n_fc
let figures_charge = q_p_err_pct + q_n_err_pct + pn_charge_delta_pct + pn_charge_pct + kick_p_fc + kick_n_fc
let figures_spike = plateau_p_mv + plateau_n_mv + spike_p_mv + spike_n_mv
let figures_levels = px_on_v + ny_on_v + vbp_v + vbn_v
let every_figure = figures_dc + figures_charge + figures_spike + figures_levels
if every_figure eq every_figure
  print i_p_dc_ua i_n_dc_ua i_p_idle_na i_n_idle_na q_p_fc q_n_fc
  print q_p_err_pct q_n_err_pct pn_charge_delta_pct pn_charge_pct kick_p_fc kick_n_fc
  print plateau_p_mv plateau_n_mv spike_p_mv spike_n_mv
  print px_on_v ny_on_v vbp_v vbn_v
else
  echo switch: a measure failed so no figures are printed
  quit 1
end
.endc
.end
