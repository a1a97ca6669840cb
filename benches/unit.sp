* ipg_cell unit bench: PMOS and NMOS current into OUT held at 0.4 VDD
.param vsup={vdd}
Vdd vdd 0 {vsup}
Vss vss 0 0

* 20 uA reference and long-channel feed mirrors
Iref vdd md 20u
XMmaster md md vss vss sky130_fd_pr__nfet_01v8 w={feedn_w} l={feedn_l} nf=1
XMfeedp vbp md vss vss sky130_fd_pr__nfet_01v8 w={feedn_w} l={feedn_l} nf=1
XMfeedn pm md vss vss sky130_fd_pr__nfet_01v8 w={feedn_w} l={feedn_l} nf=1
XMpmaster pm pm vdd vdd sky130_fd_pr__pfet_01v8 w={unitfeedp_w} l={unitfeedp_l} nf=1
XMpfeed vbn pm vdd vdd sky130_fd_pr__pfet_01v8 w={unitfeedp_w} l={unitfeedp_l} nf=1

* NMOS line diode: one sink finger under one switch finger. The resistor is a
* trim that centres the P/N error over the CI corners; it takes the diode's
* drain below the cell's sink drain, so it is no replica of that level.
.param level_l=22.5
XRlevel vbn nz vss sky130_fd_pr__res_high_po_0p35 l={level_l}
XMnswitch nz vdd ny vss sky130_fd_pr__nfet_01v8_lvt w={nsw_w} l={nsw_l} nf=1
XMnsink ny vbn vss vss sky130_fd_pr__nfet_01v8 w={sink_w} l={sink_l} nf=1

* PMOS line diode: one source finger over one switch finger, so the source
* finger sees the same drain level as in the cell. The source finger keeps
* literal sizes, because L = 0.18 um is the edge between two pfet_01v8 model
* bins and ngspice in HSPICE mode bins a literal and a parameter on opposite
* sides of it. The extracted cell's fingers are literal.
XMpsource px vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.02 l=0.18 nf=1
XMpswitch vbp vss px vdd sky130_fd_pr__pfet_01v8 w={psw_w} l={psw_l} nf=1

* one cell with its PMOS path on, one with its NMOS path on
Xpmos vdd vss outp vbp vbn vss vss ipg_cell
Xnmos vdd vss outn vbp vbn vdd vdd ipg_cell
Voutp outp 0 {0.4*vsup}
Voutn outn 0 {0.4*vsup}

* the same at the levels of a big lobe, 14 cells into 50 ohm
.param lobe=0.154
Xplobe vdd vss outph vbp vbn vss vss ipg_cell
Xnlobe vdd vss outnl vbp vbn vdd vdd ipg_cell
Voutph outph 0 {0.4*vsup+lobe}
Voutnl outnl 0 {0.4*vsup-lobe}

* a cell with both switches off, as between pulses
Xoff vdd vss outoff vbp vbn vdd vss ipg_cell
Voutoff outoff 0 {0.4*vsup}

.control
op
let ip_ua = i(voutp) * 1e6
let in_ua = -i(voutn) * 1e6
let i_unit_ua = in_ua
let pn_delta_pct = 100 * (ip_ua / in_ua - 1)
* a path that does not drive OUT the right way must fail the row, also when
* both do not, which the ratio alone would hide
if ip_ua <= 0 | in_ua <= 0
  echo unit: a path current flows the wrong way, pn_err_pct set to 1000
  let pn_err_pct = 1000
else
  let pn_err_pct = abs(pn_delta_pct)
end
let vbp_v = v(vbp)
let vbn_v = v(vbn)
let i_p_ua = ip_ua
let i_n_ua = in_ua
print ip_ua in_ua i_p_ua i_n_ua i_unit_ua pn_delta_pct pn_err_pct vbp_v vbn_v

let ip_lobe_ua = i(voutph) * 1e6
let in_lobe_ua = -i(voutnl) * 1e6
let pn_lobe_delta_pct = 100 * (ip_lobe_ua / in_lobe_ua - 1)
if ip_lobe_ua <= 0 | in_lobe_ua <= 0
  echo unit: a path current flows the wrong way at the lobe levels, pn_lobe_pct set to 1000
  let pn_lobe_pct = 1000
else
  let pn_lobe_pct = abs(pn_lobe_delta_pct)
end
print ip_lobe_ua in_lobe_ua pn_lobe_delta_pct pn_lobe_pct
let level_drop_v = v(vbn) - v(nz)
let diode_ny_v = v(ny)
let px_v = v(xpmos.px)
let ny_v = v(xnmos.ny)
print level_drop_v diode_ny_v px_v ny_v

* signed, positive where the off cell pushes current into OUT
let i_off_na = i(voutoff) * 1e9
print i_off_na
.endc
.end
