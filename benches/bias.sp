* ipg_bias bench: gate lines against the unit current, feed and cascode headroom, both level loops and line capacitance
.param vsup={vdd}
.param ibias_scale=1 vref_lift=0
.csparam unit_ua={220 * ibias_scale}
Vdd vdd 0 {vsup}
Vss vss 0 0

* Bias cell on a supply of its own, which also feeds the reference. VREF and
* the measuring cells' OUT sit at one level, 0.4 VDD unless lifted.
Vddb vddb 0 {vsup}
Iref vddb ibias {20u * ibias_scale}
Vref vref 0 dc {0.4 * vsup + vref_lift} ac 1
Xbias vddb vss ibias vref vbp_big vbp_small vbn_big vbn_small vstarve ipg_bias

* Ideal copies of the lines feed the cells, so that the cells stay out of the
* line capacitance and the loop.
Elpb lpb 0 vbp_big 0 1
Elps lps 0 vbp_small 0 1
Elnb lnb 0 vbn_big 0 1
Elns lns 0 vbn_small 0 1

* one cell on each line, OUT held at the level of VREF
Xpbig vdd vss opb lpb lnb vss vss ipg_cell
Xpsmall vdd vss ops lps lns vss vss ipg_cell
Xnbig vdd vss onb lpb lnb vdd vdd ipg_cell
Xnsmall vdd vss ons lps lns vdd vdd ipg_cell
Vopb opb 0 {0.4 * vsup + vref_lift}
Vops ops 0 {0.4 * vsup + vref_lift}
Vonb onb 0 {0.4 * vsup + vref_lift}
Vons ons 0 {0.4 * vsup + vref_lift}

* Servos find the gate voltage at which a cell carries exactly 11 times IBIAS
* into OUT at that level. The current is forced into OUT, and the gate follows
* OUT's excess over the level with a gain of 1e4. The gate is clamped to the rails
* through 1 Mohm, because the PMOS servo can otherwise settle with its gate at
* kilovolts, where the model's current falls again. The 100 kohm keeps OUT
* finite when a cell cannot carry the current, and takes about 1 nA.
Vmid mid 0 {0.4 * vsup + vref_lift}
Isp osp 0 {220u * ibias_scale}
Isn 0 osn {220u * ibias_scale}
Rsp osp mid 100k
Rsn osn mid 100k
Esp esp 0 osp mid 1e4
Esn esn 0 osn mid 1e4
Rspg esp gsp 1meg
Rsng esn gsn 1meg
Dsph gsp vdd dclamp
Dspl vss gsp dclamp
Dsnh gsn vdd dclamp
Dsnl vss gsn dclamp
.model dclamp d
Xservop vdd vss osp gsp lnb vss vss ipg_cell
Xservon vdd vss osn lpb gsn vdd vdd ipg_cell

* Replicas of one finger of each feed and cascode, at its own terminal
* voltages. The extracted cell's devices are renumbered, so their vdsat
* cannot be read.
Egn rgn 0 xbias.nmg 0 1
Egc rgc 0 ibias 0 1
Egp rgp 0 xbias.pm 0 1
Enc0 rnc0 0 xbias.nc0 0 1
Encf rncf 0 xbias.ncf 0 1
Encp rncp 0 xbias.ncp 0 1
Epz rpz 0 xbias.pz 0 1
Etn rtn 0 xbias.tailn 0 1
Etp rtp 0 xbias.tailp 0 1
Enz rnz 0 xbias.nz 0 1
Est rst 0 vstarve 0 1
XMrmaster rnc0 rgn vss vss sky130_fd_pr__nfet_01v8 w={feedn_w} l={feedn_l} nf=1
XMrpz rncf rgn vss vss sky130_fd_pr__nfet_01v8 w={feedn_w} l={feedn_l} nf=1
XMrpm rncp rgn vss vss sky130_fd_pr__nfet_01v8 w={feedn_w} l={feedn_l} nf=1
XMrcmaster rgn rgc rnc0 vss sky130_fd_pr__nfet_01v8 w={cascn_w} l={cascn_l} nf=1
XMrcpz rpz rgc rncf vss sky130_fd_pr__nfet_01v8 w={cascn_w} l={cascn_l} nf=1
XMrcpm rgp rgc rncp vss sky130_fd_pr__nfet_01v8 w={cascn_w} l={cascn_l} nf=1
XMrtn rtn rgn vss vss sky130_fd_pr__nfet_01v8 w={feedn_w} l={feedn_l} nf=1
XMrtp rtp rgn vss vss sky130_fd_pr__nfet_01v8 w={feedn_w} l={feedn_l} nf=1
XMrnz rnz rgp vdd vdd sky130_fd_pr__pfet_01v8 w={feedp_w} l={feedp_l} nf=1
XMrst rst rgp vdd vdd sky130_fd_pr__pfet_01v8 w={feedp_w} l={feedp_l} nf=1

* Both loops are driven from VREF. The line sources carry no AC until their own run.
Icpb 0 vbp_big dc 0 ac 0
Icps 0 vbp_small dc 0 ac 0
Icnb 0 vbn_big dc 0 ac 0
Icns 0 vbn_small dc 0 ac 0

* drawn line capacitance of the size deck, for the control section
.csparam drawn_pb={cpb_drawn_pf} drawn_ps={cps_drawn_pf} drawn_nb={cnb_drawn_pf} drawn_ns={cns_drawn_pf}

* Starting values for the operating point, fitted to the schematic's at every
* corner and bias point. ngspice takes no temperature in a node set, so the
* PMOS gates and the loop tails, which move with process and temperature by
* up to 0.4 V and 0.1 V at one supply, are set between their extremes. The
* PMOS servo gate, the NMOS loop output and lines, the tails and the OUT levels
* are the ones that matter. Leaving out any of them brings gmin stepping back
* at one or more of the 1.62 V corners.
.param start_level={0.4*vsup+vref_lift} start_tail={0.49*vsup-0.61+0.85*vref_lift}
.param start_pmos_gate={1.3*vsup-1.61-0.16*(ibias_scale-1)} start_nmos_gate={1.19-0.15*vsup+0.16*(ibias_scale-1)}
.nodeset v(xbias.nz)={start_level} v(xbias.pz)={start_level} v(osp)={start_level} v(osn)={start_level}
.nodeset v(xbias.ny)={0.5*vsup-0.21+0.8*vref_lift} v(xbias.tailn)={start_tail} v(xbias.tailp)={start_tail}
.nodeset v(ibias)={0.86+0.28*(ibias_scale-1)} v(xbias.nmg)={0.63+0.05*(ibias_scale-1)} v(vstarve)={0.74+0.09*(ibias_scale-1)}
.nodeset v(xbias.nc0)={0.2*ibias_scale} v(xbias.ncf)={0.2*ibias_scale} v(xbias.ncp)={0.2*ibias_scale}
.nodeset v(xbias.vbpd)={start_pmos_gate} v(vbp_big)={start_pmos_gate} v(vbp_small)={start_pmos_gate} v(gsp)={start_pmos_gate}
.nodeset v(xbias.vbnd)={start_nmos_gate} v(vbn_big)={start_nmos_gate} v(vbn_small)={start_nmos_gate} v(gsn)={start_nmos_gate}

* At ngspice's default tolerances Newton stops up to 0.6 mV short on the
* servo gates (ff hot), at a point that depends on the starting values. These
* tolerances bring that under 1 uV at no cost in time. A hundredfold tighter,
* most operating points fail to converge.
.option reltol=1e-6 vntol=1e-9 abstol=1e-14

* KLU solves the extracted cell about three times faster than the default
* sparse solver, with the same figures.
.option klu

.control
op

* lines against the servo gates
let vbp_big_v = v(vbp_big)
let vbp_small_v = v(vbp_small)
let vbn_big_v = v(vbn_big)
let vbn_small_v = v(vbn_small)
let vstarve_v = v(vstarve)
let vbp_unit_v = v(gsp)
let vbn_unit_v = v(gsn)
let vbp_big_mv = (vbp_big_v - vbp_unit_v) * 1e3
let vbp_small_mv = (vbp_small_v - vbp_unit_v) * 1e3
let vbn_big_mv = (vbn_big_v - vbn_unit_v) * 1e3
let vbn_small_mv = (vbn_small_v - vbn_unit_v) * 1e3
let p_line_mv = max(abs(vbp_big_mv), abs(vbp_small_mv))
let n_line_mv = max(abs(vbn_big_mv), abs(vbn_small_mv))
* a servo that cannot close leaves OUT off its level and its gate on a clamp
if abs(v(osp) - v(mid)) > 1e-3
  echo bias: the PMOS servo does not reach the unit current, p_line_mv set to 1000
  let p_line_mv = 1000
end
if abs(v(osn) - v(mid)) > 1e-3
  echo bias: the NMOS servo does not reach the unit current, n_line_mv set to 1000
  let n_line_mv = 1000
end

* cell currents, positive where the path drives OUT its own way
let i_vbp_big_ua = i(vopb) * 1e6
let i_vbp_small_ua = i(vops) * 1e6
let i_vbn_big_ua = -i(vonb) * 1e6
let i_vbn_small_ua = -i(vons) * 1e6
let p_line_err_pct = 100 * max(abs(i_vbp_big_ua / unit_ua - 1), abs(i_vbp_small_ua / unit_ua - 1))
let n_line_err_pct = 100 * max(abs(i_vbn_big_ua / unit_ua - 1), abs(i_vbn_small_ua / unit_ua - 1))
let pn_line_pct = 100 * abs(i_vbp_big_ua / i_vbn_big_ua - 1)
if i_vbp_big_ua <= 0 | i_vbp_small_ua <= 0
  echo bias: a PMOS cell current flows the wrong way, p_line_err_pct set to 1000
  let p_line_err_pct = 1000
end
if i_vbn_big_ua <= 0 | i_vbn_small_ua <= 0
  echo bias: an NMOS cell current flows the wrong way, n_line_err_pct set to 1000
  let n_line_err_pct = 1000
end
if i_vbp_big_ua <= 0 | i_vbn_big_ua <= 0
  echo bias: a big-line cell current flows the wrong way, pn_line_pct set to 1000
  let pn_line_pct = 1000
end

* headroom of every feed and cascode, Vds less vdsat
let feed_master_mv = (v(xbias.nc0) - abs(@m.xmrmaster.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let feed_pz_mv = (v(xbias.ncf) - abs(@m.xmrpz.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let feed_pm_mv = (v(xbias.ncp) - abs(@m.xmrpm.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let cascode_master_mv = (v(xbias.nmg) - v(xbias.nc0) - abs(@m.xmrcmaster.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let cascode_pz_mv = (v(xbias.pz) - v(xbias.ncf) - abs(@m.xmrcpz.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let cascode_pm_mv = (v(xbias.pm) - v(xbias.ncp) - abs(@m.xmrcpm.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let feed_nz_mv = (v(vddb) - v(xbias.nz) - abs(@m.xmrnz.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let feed_vstarve_mv = (v(vddb) - v(vstarve) - abs(@m.xmrst.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let feed_least_n = min(min(feed_master_mv, feed_pz_mv), feed_pm_mv)
let cascode_least = min(min(cascode_master_mv, cascode_pz_mv), cascode_pm_mv)
let feed_least_p = min(feed_nz_mv, feed_vstarve_mv)
let feed_margin_mv = min(min(feed_least_n, cascode_least), feed_least_p)

* A loop's input margin is its tail's headroom: how far its inputs, at VREF,
* can fall before the tail leaves saturation.
let n_loop_input_mv = (v(xbias.tailn) - abs(@m.xmrtn.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let p_loop_input_mv = (v(xbias.tailp) - abs(@m.xmrtp.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3

* what the self-biased master leaves across the reference source
let ibias_headroom_mv = (v(vddb) - v(ibias)) * 1e3

* diode levels against the cell's and the reference's
let px_err_mv = abs(v(xbias.px) - v(xpbig.px)) * 1e3
let ny_err_mv = abs(v(xbias.ny) - v(xnbig.ny)) * 1e3
let pz_err_mv = abs(v(xbias.pz) - v(vref)) * 1e3
let nz_err_mv = abs(v(xbias.nz) - v(vref)) * 1e3

* the reference's current included
let bias_idd_ua = -i(vddb) * 1e6
set op_plot = $curplot

* Loop gain of each loop from its closed-loop response to VREF,
* T = H / (1 - H) with H = v(node) / v(vref).
ac dec 40 10k 1g
let closed_n = v(xbias.nz) / v(vref)
let closed_p = v(xbias.pz) / v(vref)
let loop_n = closed_n / (1 - closed_n)
let loop_p = closed_p / (1 - closed_p)
let loop_n_mag = abs(loop_n)
let loop_p_mag = abs(loop_p)
let loop_n_phase = 180 / pi * cph(loop_n)
let loop_p_phase = 180 / pi * cph(loop_p)
meas ac loop_n_fu when loop_n_mag=1 fall=1
meas ac loop_n_phase_fu find loop_n_phase when loop_n_mag=1 fall=1
meas ac loop_p_fu when loop_p_mag=1 fall=1
meas ac loop_p_phase_fu find loop_p_phase when loop_p_mag=1 fall=1
let n_loop_fu_mhz = loop_n_fu / 1e6
let n_loop_pm_deg = 180 + loop_n_phase_fu
let p_loop_fu_mhz = loop_p_fu / 1e6
let p_loop_pm_deg = 180 + loop_p_phase_fu
set loop_plot = $curplot

* Line capacitance, 1 A of AC into every line at once. At 100 MHz a line's
* 5 kohm path to its diode takes under 3% of the current into its
* capacitance, while at 10 MHz the level loop still acts through it.
alter @vref[acmag] = 0
alter @icpb[acmag] = 1
alter @icps[acmag] = 1
alter @icnb[acmag] = 1
alter @icns[acmag] = 1
ac lin 1 100meg 100meg
let c_vbp_big_pf = imag(1 / v(vbp_big)) / (2 * pi * real(frequency)) * 1e12
let c_vbp_small_pf = imag(1 / v(vbp_small)) / (2 * pi * real(frequency)) * 1e12
let c_vbn_big_pf = imag(1 / v(vbn_big)) / (2 * pi * real(frequency)) * 1e12
let c_vbn_small_pf = imag(1 / v(vbn_small)) / (2 * pi * real(frequency)) * 1e12
set cap_plot = $curplot

* Every figure is gathered into the operating point's plot. A measure or
* division that fails leaves its name undefined there, so the sums below are
* not made either, nothing is printed and the run ends with exit status 1.
* Each partial sum has a name of its own, because a let that fails keeps the
* value its name held before.
setplot $op_plot
let n_loop_fu_mhz = {$loop_plot}.n_loop_fu_mhz
let n_loop_pm_deg = {$loop_plot}.n_loop_pm_deg
let p_loop_fu_mhz = {$loop_plot}.p_loop_fu_mhz
let p_loop_pm_deg = {$loop_plot}.p_loop_pm_deg
let c_vbp_big_pf = {$cap_plot}.c_vbp_big_pf
let c_vbp_small_pf = {$cap_plot}.c_vbp_small_pf
let c_vbn_big_pf = {$cap_plot}.c_vbn_big_pf
let c_vbn_small_pf = {$cap_plot}.c_vbn_small_pf
let cpb_drawn_pf = drawn_pb
let cps_drawn_pf = drawn_ps
let cnb_drawn_pf = drawn_nb
let cns_drawn_pf = drawn_ns
let figures_lines = vbp_big_v + vbp_small_v + vbn_big_v + vbn_small_v + vstarve_v + vbp_unit_v + vbn_unit_v
let figures_line_mv = vbp_big_mv + vbp_small_mv + vbn_big_mv + vbn_small_mv + p_line_mv + n_line_mv
let figures_currents = i_vbp_big_ua + i_vbp_small_ua + i_vbn_big_ua + i_vbn_small_ua + p_line_err_pct + n_line_err_pct + pn_line_pct
let figures_feeds = feed_master_mv + feed_pz_mv + feed_pm_mv + feed_nz_mv + feed_vstarve_mv + feed_margin_mv
let figures_cascodes = cascode_master_mv + cascode_pz_mv + cascode_pm_mv + ibias_headroom_mv
let figures_levels = px_err_mv + ny_err_mv + pz_err_mv + nz_err_mv + bias_idd_ua
let figures_loop = n_loop_fu_mhz + n_loop_pm_deg + n_loop_input_mv + p_loop_fu_mhz + p_loop_pm_deg + p_loop_input_mv
let figures_caps = c_vbp_big_pf + c_vbp_small_pf + c_vbn_big_pf + c_vbn_small_pf + cpb_drawn_pf + cps_drawn_pf + cnb_drawn_pf + cns_drawn_pf
let every_figure = figures_lines + figures_line_mv + figures_currents + figures_feeds + figures_cascodes + figures_levels + figures_loop + figures_caps
if every_figure eq every_figure
  print vbp_big_v vbp_small_v vbn_big_v vbn_small_v vstarve_v vbp_unit_v vbn_unit_v
  print vbp_big_mv vbp_small_mv vbn_big_mv vbn_small_mv p_line_mv n_line_mv
  print i_vbp_big_ua i_vbp_small_ua i_vbn_big_ua i_vbn_small_ua p_line_err_pct n_line_err_pct pn_line_pct
  print feed_master_mv feed_pz_mv feed_pm_mv feed_nz_mv feed_vstarve_mv feed_margin_mv
  print cascode_master_mv cascode_pz_mv cascode_pm_mv ibias_headroom_mv
  print px_err_mv ny_err_mv pz_err_mv nz_err_mv bias_idd_ua
  print n_loop_fu_mhz n_loop_pm_deg n_loop_input_mv p_loop_fu_mhz p_loop_pm_deg p_loop_input_mv
  print c_vbp_big_pf cpb_drawn_pf c_vbp_small_pf cps_drawn_pf c_vbn_big_pf cnb_drawn_pf c_vbn_small_pf cns_drawn_pf
else
  echo bias: a measure failed so no figures are printed
  quit 1
end
.endc
.end
