iq: converter input current with no load
* ---------------------------------------------------------------------------
* iq.sp   No-load input current over whole fire intervals
* ---------------------------------------------------------------------------

.include ip/cuyama.spice
.include benches/frontend.inc

VVIN    vin_src  0        {vdd}
RFORCE  force    0        10k
VILM    vout     vload    0
RLEAK   vload    0        1G

* Started just under the trip point, so the first fire comes at once and the
* second one closes a whole interval (fires at 0.015 and 7.237 us at tt in
* the run of d6c93b7). The run ends at 8 us; a longer interval leaves one
* fire and the measurement fails.
* One resting state for the toggle stage and both flying capacitors. The
* operating point does not converge at ss_cold without it.
.ic v(vout)=1.195 v(xdut.xphasegen.phi)=0
.ic v(xdut.xpower.ta)=1.195 v(xdut.xpower.ba)=0 v(xdut.xpower.tb)={vdd} v(xdut.xpower.bb)=1.195
.save v(vin) v(vout) v(xdut.p1) i(vamin) i(vilm)
* Steps are capped at 1 ns. With 5 ns steps between clock edges some runs
* stopped at the start of a clock ramp (design failures, section 5).
.tran 1n 8u 0 1n
.csparam thalf  = {tclk / 2}
.csparam tfirst = {tedge + 0.5n}

.control
set wr_singlescale
set wr_vecnames
run
let p1   = v(xdut.p1)
let qin  = integ(i(vamin))
let ein  = integ(v(vin) * i(vamin))
let eout = integ(v(vout) * i(vilm))
let aout = integ(v(vout))
wrdata iq.dat vin vout p1 qin ein eout aout
echo "intervals 1" > iq.plan
echo "half_period $&thalf" >> iq.plan
echo "first_edge $&tfirst" >> iq.plan
.endc
.end
