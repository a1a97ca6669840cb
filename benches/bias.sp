* ipg_bias bench: gate lines against the unit current, feed headroom, level loop and line capacitance
.param vsup={vdd}
Vdd vdd 0 {vsup}
Vss vss 0 0

* bias cell on a supply of its own, which also feeds the 20 uA reference
Vddb vddb 0 {vsup}
Iref vddb ibias 20u
Xbias vddb vss ibias vbp_big vbp_small vbn_big vbn_small vstarve ipg_bias

* Ideal copies of the lines feed the cells, so that the cells stay out of the
* line capacitance and the loop.
Elpb lpb 0 vbp_big 0 1
Elps lps 0 vbp_small 0 1
Elnb lnb 0 vbn_big 0 1
Elns lns 0 vbn_small 0 1

* one cell on each line, OUT held at 0.4 VDD
Xpbig vdd vss opb lpb lnb vss vss ipg_cell
Xpsmall vdd vss ops lps lns vss vss ipg_cell
Xnbig vdd vss onb lpb lnb vdd vdd ipg_cell
Xnsmall vdd vss ons lps lns vdd vdd ipg_cell
Vopb opb 0 {0.4*vsup}
Vops ops 0 {0.4*vsup}
Vonb onb 0 {0.4*vsup}
Vons ons 0 {0.4*vsup}

* Servos find the gate voltage at which a cell carries exactly 220 uA into
* OUT at 0.4 VDD. The 220 uA is forced into OUT, and the gate follows OUT's
* excess over 0.4 VDD with a gain of 1e4. The gate is clamped to the rails
* through 1 Mohm, because the PMOS servo can otherwise settle with its gate at
* kilovolts, where the model's current falls again. The 100 kohm keeps OUT
* finite when a cell cannot carry the current, and takes under 1 nA.
Vmid mid 0 {0.4*vsup}
Isp osp 0 220u
Isn 0 osn 220u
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

* Replicas of one finger of each feed, at the feed's own terminal voltages.
* The extracted cell's devices are renumbered, so their vdsat cannot be read.
Egn rgn 0 ibias 0 1
Egp rgp 0 xbias.pm 0 1
Edvbpd rdvbpd 0 xbias.vbpd 0 1
Edpm rdpm 0 xbias.pm 0 1
Edtail rdtail 0 xbias.tail 0 1
Ednz rdnz 0 xbias.nz 0 1
Edst rdst 0 vstarve 0 1
XMrvbpd rdvbpd rgn vss vss sky130_fd_pr__nfet_01v8 w={feedn_w} l={feedn_l} nf=1
XMrpm rdpm rgn vss vss sky130_fd_pr__nfet_01v8 w={feedn_w} l={feedn_l} nf=1
XMrtail rdtail rgn vss vss sky130_fd_pr__nfet_01v8 w={feedn_w} l={feedn_l} nf=1
XMrnz rdnz rgp vdd vdd sky130_fd_pr__pfet_01v8 w={feedp_w} l={feedp_l} nf=1
XMrst rdst rgp vdd vdd sky130_fd_pr__pfet_01v8 w={feedp_w} l={feedp_l} nf=1

* Loop injection at vref. The line sources carry no AC until their own run.
Ivref xbias.vref 0 dc 0 ac 1
Icpb 0 vbp_big dc 0 ac 0
Icps 0 vbp_small dc 0 ac 0
Icnb 0 vbn_big dc 0 ac 0
Icns 0 vbn_small dc 0 ac 0

* drawn line capacitance of the size deck, for the control section
.csparam drawn_pb={cpb_drawn_pf} drawn_ps={cps_drawn_pf} drawn_nb={cnb_drawn_pf} drawn_ns={cns_drawn_pf}

* Starting values for the operating point. Without them every analysis of
* the extracted cell falls back on gmin stepping and costs some ten seconds.
.nodeset v(xbias.vbpd)={0.43*vsup} v(xbias.vbnd)={0.51*vsup} v(xbias.nz)={0.4*vsup} v(xbias.vref)={0.4*vsup}
.nodeset v(xbias.pm)={0.33*vsup} v(ibias)=0.63 v(xbias.tail)=0.15
.nodeset v(xbias.ny)={0.37*vsup} v(vstarve)=0.74 v(vbp_big)={0.43*vsup} v(vbp_small)={0.43*vsup}
.nodeset v(vbn_big)={0.51*vsup} v(vbn_small)={0.51*vsup}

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
* a servo that cannot close leaves OUT off 0.4 VDD and its gate on a clamp
if abs(v(osp) - v(mid)) > 1e-3
  echo bias: the PMOS servo does not reach 220 uA, p_line_mv set to 1000
  let p_line_mv = 1000
end
if abs(v(osn) - v(mid)) > 1e-3
  echo bias: the NMOS servo does not reach 220 uA, n_line_mv set to 1000
  let n_line_mv = 1000
end

* cell currents, positive where the path drives OUT its own way
let i_vbp_big_ua = i(vopb) * 1e6
let i_vbp_small_ua = i(vops) * 1e6
let i_vbn_big_ua = -i(vonb) * 1e6
let i_vbn_small_ua = -i(vons) * 1e6
let p_line_err_pct = 100 * max(abs(i_vbp_big_ua / 220 - 1), abs(i_vbp_small_ua / 220 - 1))
let n_line_err_pct = 100 * max(abs(i_vbn_big_ua / 220 - 1), abs(i_vbn_small_ua / 220 - 1))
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

* feed headroom, Vds less vdsat
let feed_vbpd_mv = (v(xbias.vbpd) - abs(@m.xmrvbpd.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let feed_pm_mv = (v(xbias.pm) - abs(@m.xmrpm.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let feed_tail_mv = (v(xbias.tail) - abs(@m.xmrtail.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let feed_nz_mv = (v(vddb) - v(xbias.nz) - abs(@m.xmrnz.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let feed_vstarve_mv = (v(vddb) - v(vstarve) - abs(@m.xmrst.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let feed_margin_mv = min(min(feed_vbpd_mv, feed_pm_mv), min(feed_nz_mv, feed_vstarve_mv))

* The loop pair's input margin is its tail's headroom: how far its inputs,
* at 0.4 VDD, can fall before the tail leaves saturation.
let loop_input_margin_mv = feed_tail_mv

* diode levels against the cell's
let ny_err_mv = abs(v(xbias.ny) - v(xnbig.ny)) * 1e3
let nz_err_mv = abs(v(xbias.nz) - v(xbias.vref)) * 1e3

* the reference's 20 uA included
let bias_idd_ua = -i(vddb) * 1e6
set op_plot = $curplot

* loop gain from the closed-loop response to a current into vref
ac dec 40 10k 1g
let closed = v(xbias.nz) / v(xbias.vref)
let loop = closed / (1 - closed)
let loop_mag = abs(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac loop_fu when loop_mag=1 fall=1
meas ac loop_phase_fu find loop_phase when loop_mag=1 fall=1
let loop_fu_mhz = loop_fu / 1e6
let loop_pm_deg = 180 + loop_phase_fu
set loop_plot = $curplot

* Line capacitance, 1 A of AC into every line at once. At 100 MHz a line's
* 5 kohm path to its diode takes under 3% of the current into its
* capacitance, while at 10 MHz the level loop still acts through it.
alter @ivref[acmag] = 0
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
let loop_fu_mhz = {$loop_plot}.loop_fu_mhz
let loop_pm_deg = {$loop_plot}.loop_pm_deg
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
let figures_feeds = feed_vbpd_mv + feed_pm_mv + feed_tail_mv + feed_nz_mv + feed_vstarve_mv + feed_margin_mv
let figures_levels = ny_err_mv + nz_err_mv + bias_idd_ua
let figures_loop = loop_fu_mhz + loop_pm_deg + loop_input_margin_mv
let figures_caps = c_vbp_big_pf + c_vbp_small_pf + c_vbn_big_pf + c_vbn_small_pf + cpb_drawn_pf + cps_drawn_pf + cnb_drawn_pf + cns_drawn_pf
let every_figure = figures_lines + figures_line_mv + figures_currents + figures_feeds + figures_levels + figures_loop + figures_caps
if every_figure eq every_figure
  print vbp_big_v vbp_small_v vbn_big_v vbn_small_v vstarve_v vbp_unit_v vbn_unit_v
  print vbp_big_mv vbp_small_mv vbn_big_mv vbn_small_mv p_line_mv n_line_mv
  print i_vbp_big_ua i_vbp_small_ua i_vbn_big_ua i_vbn_small_ua p_line_err_pct n_line_err_pct pn_line_pct
  print feed_vbpd_mv feed_pm_mv feed_tail_mv feed_nz_mv feed_vstarve_mv feed_margin_mv
  print ny_err_mv nz_err_mv bias_idd_ua
  print loop_fu_mhz loop_pm_deg loop_input_margin_mv
  print c_vbp_big_pf cpb_drawn_pf c_vbp_small_pf cps_drawn_pf c_vbn_big_pf cnb_drawn_pf c_vbn_small_pf cns_drawn_pf
else
  echo bias: a measure failed so no figures are printed
  quit 1
end
.endc
.end
