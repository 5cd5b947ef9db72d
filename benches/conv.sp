conv: converter regulating into a current load
* ---------------------------------------------------------------------------
* conv.sp   Mean output, ripple and efficiency in regulation
* ---------------------------------------------------------------------------

.include ip/cuyama.spice
.include benches/frontend.inc

* Eleven fire intervals after the settling time at full load, so the
* measurement always finds ten whole ones. At light load three are simulated
* for an even two, one fire of each unit, since the mean and the ripple need
* no more (two and four intervals of one run agree within 0.04 mV of ripple
* and 0.002 point of efficiency at tt, 3.3 V, 0.1 mA, run of d6c93b7). The
* flying capacitance follows the corner's MIM (54, 60 and 66 pF at vcore
* 1.14, 1.2 and 1.26 V).
.param cfly      = {54p + (vcore - 1.14) * 100p}
.param intervals = {iload > 0.5m ? 11 : 3}
.param tstop     = {0.6u + intervals * 2 * cfly * (vdd - 2.4) / iload}

VVIN    vin_src  0        {vdd}
RFORCE  force    0        10k
VILM    vout     vload    0
IL      vload    0        {iload}

* One resting state for the toggle stage and both flying capacitors. The
* operating point does not converge at ss_cold without it.
.ic v(vout)=1.2 v(xdut.xphasegen.phi)=0
.ic v(xdut.xpower.ta)=1.2 v(xdut.xpower.ba)=0 v(xdut.xpower.tb)={vdd} v(xdut.xpower.bb)=1.2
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
.endc
.end
