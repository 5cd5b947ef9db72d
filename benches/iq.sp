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
* the second fire, counted by the swings of P1, since the interval moves
* with the corner and with the converter's own draw.
.param vtrip = {0.96 * 5 / 4}
.ic v(vout)={vtrip} v(xdut.xphasegen.phi)=0
.ic v(xdut.xphasegen.f1)=0 v(xdut.xphasegen.f2)={vdd}
.ic v(xdut.xpower.ta)={vtrip} v(xdut.xpower.ba)=0 v(xdut.xpower.tb)={vdd} v(xdut.xpower.bb)={vtrip}
.save v(vin) v(vout) v(xdut.p1) v(fires) i(vamin) i(vilm)

* Fire count, one for each swing of P1 across half of VIN. The swing is
* taken through a tanh, so that small steps of P1 at skip edges add nothing.
BFIRES  0        fires    i = abs(ddt(tanh((v(xdut.p1) - {vdd} / 2) / 0.1))) / 2
CFIRES  fires    0        1
RFIRES  fires    0        1e12

* Steps are capped at 1 ns. With 5 ns steps between clock edges some runs
* stopped at the start of a clock ramp (design failures, section 5).
.tran 1n 40u 0 1n
.csparam thalf  = {tclk / 2}
.csparam tfirst = {tedge + 0.5n}

.control
set wr_singlescale
set wr_vecnames
stop when v(fires) > 1.5
run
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
