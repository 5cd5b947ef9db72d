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

* Started at the trip point, so that the first fire comes within a few
* edges from the same output level as every later one, and the interval to
* the second fire is a whole one in steady state. The run stops 100 ns after
* the second fire, at which P1 falls back through half of VIN (phi starts
* low, which holds P1 low), since the interval moves with the corner and
* with the converter's own draw.
.param vtrip = {0.96 * 5 / 4}
.ic v(vout)={vtrip} v(xdut.xphasegen.phi)=0
.ic v(xdut.xphasegen.f1)=0 v(xdut.xphasegen.f2)={vdd}
.ic v(xdut.xpower.ta)={vtrip} v(xdut.xpower.ba)=0 v(xdut.xpower.tb)={vdd} v(xdut.xpower.bb)={vtrip}
.save v(vin) v(vout) v(xdut.p1) v(p1level) i(vamin) i(vilm)

* P1 as a share of VIN, for the stops
BP1     p1level  0        v = v(xdut.p1) / {vdd}

* Steps are capped at 1 ns. With 5 ns steps between clock edges some runs
* stopped at the start of a clock ramp (design failures, section 5).
.tran 1n 40u 0 1n
.csparam thalf  = {tclk / 2}
.csparam tfirst = {tedge + 0.5n}

.control
set wr_singlescale
set wr_vecnames
stop when v(p1level) > 0.5
run
delete all
stop when v(p1level) < 0.5
resume
let tsecond = time[length(time) - 1]
let tend    = tsecond + 100n
delete all
stop when time > $&tend
resume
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
