* finger sizes of ipg_cell, its bench bias and the bias cell's drawn line capacitance,
* written by benches/ipg_sizes.py; do not edit
.param src_w=2.02 src_l=0.18
.param psw_w=1.82 psw_l=0.15
.param nsw_w=0.91 nsw_l=0.15
.param sink_w=0.91 sink_l=0.4
.param feedn_w=20 feedn_l=2
.param cascn_w=20 cascn_l=0.5
.param feedp_w=20 feedp_l=1.05
.param unitfeedp_w=16 unitfeedp_l=2
.param cpb_drawn_pf=17
.param cps_drawn_pf=7.282
.param cnb_drawn_pf=21.67
.param cns_drawn_pf=9.143
