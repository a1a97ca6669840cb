* pulse_figures check: ideal staircase current into the pulse bench's load network
.param amp=0.154 slot=1n ramp=20p per=100n start=22.05n
.param small={0.4361*amp/50} big={amp/50}

* supply with a known standing current, which also feeds the staircase
Vdd vdd 0 1.8
Rdd vdd 0 2.4k

* TRIG crosses mid level at 20.05 ns and every 100 ns after
Vtrig trig 0 pulse(0 1.8 20n 100p 100p 4.9n {per})
Vpol pol 0 0

* four slots, each edge a ramp centred on the slot bound
I0 vdd out pulse(0 {-small} {start-ramp/2} {ramp} {ramp} {slot-ramp} {per})
I1 vdd out pulse(0 {big} {start+slot-ramp/2} {ramp} {ramp} {slot-ramp} {per})
I2 vdd out pulse(0 {-big} {start+2*slot-ramp/2} {ramp} {ramp} {slot-ramp} {per})
I3 vdd out pulse(0 {small} {start+3*slot-ramp/2} {ramp} {ramp} {slot-ramp} {per})

* pad, DC block and 50 ohm load, OUT biased through a large resistor
Cpad out 0 0.5p
Cblock out load 1n
Rload load 0 50
Rbias out bias 1meg
Vbias bias 0 0.72

* gate lines held still
Vbpbig vbp_big 0 1.2
Vbpsmall vbp_small 0 1.1
Vbnbig vbn_big 0 0.6
Vbnsmall vbn_small 0 0.55

.tran 10p 1625n 0 0.5n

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
