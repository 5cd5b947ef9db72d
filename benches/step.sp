step: converter under load steps between 0.1 and 1 mA
* ---------------------------------------------------------------------------
* step.sp   Output extremes under 0.1 to 1 mA load steps
* ---------------------------------------------------------------------------

.include ip/cuyama.spice
.include benches/frontend.inc

VVIN    vin_src  0        {vdd}
RFORCE  force    0        10k
IL      vout     0        pwl(0 1m 0.5u 1m 0.51u 0.1m 2.5u 0.1m 2.51u 1m 4.2u 1m)

* One resting state for the toggle stage and both flying capacitors. The
* operating point does not converge at ss_cold without it.
.ic v(vout)=1.2 v(xdut.xphasegen.phi)=0
.ic v(xdut.xpower.ta)=1.2 v(xdut.xpower.ba)=0 v(xdut.xpower.tb)={vdd} v(xdut.xpower.bb)=1.2
.save v(vout)
* Steps are capped at 1 ns. With 5 ns steps between clock edges some runs
* stopped at the start of a clock ramp (design failures, section 5).
.tran 1n 4.2u 0 1n

* Measured in the control block, where the results are vectors. Both
* extremes are printed as vout_ext, and each is held to the window.
.control
run
meas tran vout_low  min v(vout) from=0.2u to=4.2u
meas tran vout_high max v(vout) from=0.2u to=4.2u
let vout_ext = vout_low
print vout_ext
let vout_ext = vout_high
print vout_ext
.endc
.end
