* pulse_figures check: ideal staircase current into the pulse bench's load network
.param amp=0.154 slot=1n ramp=20p per=100n start=22.05n
.param small={0.4361*amp/50} big={amp/50}

* supply with a known standing current, which also feeds the staircase
Vdd vdd 0 1.8
Rdd vdd 0 2.4k

* TRIG crosses mid level at 20.05 ns and every 100 ns after; POL is high for the 17th pulse
Vtrig trig 0 pulse(0 1.8 20n 100p 100p 4.9n {per})
Vpol pol 0 pwl(0 0 1610n 0 1610.1n 1.8)

* four slots, each edge a ramp centred on the slot bound
I0 vdd out pulse(0 {-small} {start-ramp/2} {ramp} {ramp} {slot-ramp} {per})
I1 vdd out pulse(0 {big} {start+slot-ramp/2} {ramp} {ramp} {slot-ramp} {per})
I2 vdd out pulse(0 {-big} {start+2*slot-ramp/2} {ramp} {ramp} {slot-ramp} {per})
I3 vdd out pulse(0 {small} {start+3*slot-ramp/2} {ramp} {ramp} {slot-ramp} {per})

* the 17th pulse inverted, as the POL muxes exchange the slots: twice the opposite of the above, once
I0inv vdd out pulse(0 {2*small} {start+16*per-ramp/2} {ramp} {ramp} {slot-ramp} {2*per})
I1inv vdd out pulse(0 {-2*big} {start+16*per+slot-ramp/2} {ramp} {ramp} {slot-ramp} {2*per})
I2inv vdd out pulse(0 {2*big} {start+16*per+2*slot-ramp/2} {ramp} {ramp} {slot-ramp} {2*per})
I3inv vdd out pulse(0 {-2*small} {start+16*per+3*slot-ramp/2} {ramp} {ramp} {slot-ramp} {2*per})

* pad, DC block and 50 ohm load, OUT biased through a large resistor
Cpad out 0 0.5p
Cblock out load 1n
Rload load 0 50
Rbias out bias 1meg
Vbias bias 0 0.72

* gate lines: 1 kohm from their levels, decoupled, each kicked for 1 ns in its lobe's slot
.param rline=1k
Vbpbig bp_big 0 1.2
Rbpbig bp_big vbp_big {rline}
Cbpbig vbp_big 0 12p
Ikbpbig vbp_big 0 pulse(0 56u {start+slot} 10p 10p {slot-10p} {per})
Vbpsmall bp_small 0 1.1
Rbpsmall bp_small vbp_small {rline}
Cbpsmall vbp_small 0 5.2p
Ikbpsmall vbp_small 0 pulse(0 24u {start+3*slot} 10p 10p {slot-10p} {per})
Vbnbig bn_big 0 0.6
Rbnbig bn_big vbn_big {rline}
Cbnbig vbn_big 0 16.8p
Ikbnbig 0 vbn_big pulse(0 84u {start+2*slot} 10p 10p {slot-10p} {per})
Vbnsmall bn_small 0 0.55
Rbnsmall bn_small vbn_small {rline}
Cbnsmall vbn_small 0 7.2p
Ikbnsmall 0 vbn_small pulse(0 36u {start} 10p 10p {slot-10p} {per})

.tran 10p 1655n 0 0.5n

.control
set wr_singlescale
set wr_vecnames
run
let load = v(load)
let trig = v(trig)
let pol = v(pol)
let idd = -i(vdd)
let vbp_big = v(vbp_big)
let vbp_small = v(vbp_small)
let vbn_big = v(vbn_big)
let vbn_small = v(vbn_small)
wrdata $SIGNOFF_DIR/pulse.dat load trig pol idd vbp_big vbp_small vbn_big vbn_small
.endc
.end
