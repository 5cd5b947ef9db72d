conv: converter regulating into a current load
* ---------------------------------------------------------------------------
* conv.sp   Mean output, ripple and efficiency in regulation
* ---------------------------------------------------------------------------

.include ip/cuyama.spice
.include benches/frontend.inc

* ---- Run length ----
* One fire moves at most q_fire = 2 cfly (vdd - 2 vtrip), so fires come at
* most t_fire = q_fire / (iload + iself) apart, iself being a floor under the
* converter's own draw from VOUT (about 15 uA at tt). The window holds ten
* fire intervals where ten fit in 1.6 us, else the largest even count that
* does, and never fewer than two, so that both units fire in it.
*
* VOUT starts 3 mV above the trip point (VREF times 5/4). The controller's
* registers come up in whatever state the operating point leaves, which fired
* the first edge in the runs at tt and ss_cold. The window therefore opens at
* the first fire after 50 ns, which the loop decides from VOUT drawn down to
* the trip, and the run allows for one interval of wait before it. The count,
* the start and the clock's half period and first edge are written to
* conv.plan for the measurement. The flying capacitance follows the corner's
* MIM (54, 60 and 66 pF at vcore 1.14, 1.2 and 1.26 V).
.param cfly      = {54p + (vcore - 1.14) * 100p}
.param vtrip     = {0.96 * 5 / 4}
.param iself     = 10u
.param qfire     = {2 * cfly * (vdd - 2 * vtrip)}
.param tfire     = {qfire / (iload + iself)}
.param intervals = {max(2, min(10, 2 * floor(0.8u / tfire)))}
.param tstart    = 50n
.param vstart    = {vtrip + 3m}
.param tstop     = {tstart + 50n + 1.1 * (intervals + 1.2) * tfire}
.csparam intervals = {intervals}
.csparam tstart    = {tstart}
.csparam thalf     = {tclk / 2}
.csparam tfirst    = {tedge + 0.5n}

VVIN    vin_src  0        {vdd}
RFORCE  force    0        10k
VILM    vout     vload    0
IL      vload    0        {iload}

* One resting state for the toggle stage and both flying capacitors. The
* operating point does not converge at ss_cold without it. The toggle stage's
* falling-edge latch, which drives phi while CLK is low, is set to agree with
* phi: left free, it came up opposite at ss_cold and 3.0 V and toggled the
* power stage 3 ns into the run, a fire that no edge decided.
.ic v(vout)={vstart} v(xdut.xphasegen.phi)=0
.ic v(xdut.xphasegen.f1)=0 v(xdut.xphasegen.f2)={vdd}
.ic v(xdut.xpower.ta)={vstart} v(xdut.xpower.ba)=0 v(xdut.xpower.tb)={vdd} v(xdut.xpower.bb)={vstart}
.save v(vin) v(vout) v(xdut.p1) i(vamin) i(vilm)
* Steps are capped at 1 ns. With 5 ns steps between clock edges some runs
* stopped at the start of a clock ramp (design failures, section 5).
.tran 1n {tstop} 0 1n

.control
set wr_singlescale
set wr_vecnames
run
let p1   = v(xdut.p1)
let qin  = integ(i(vamin))
let ein  = integ(v(vin) * i(vamin))
let eout = integ(v(vout) * i(vilm))
let aout = integ(v(vout))
wrdata conv.dat vin vout p1 qin ein eout aout
echo "intervals $&intervals" > conv.plan
echo "start $&tstart" >> conv.plan
echo "half_period $&thalf" >> conv.plan
echo "first_edge $&tfirst" >> conv.plan
.endc
.end
