force: converter with firing forced at every edge
* ---------------------------------------------------------------------------
* force.sp   Lowest output under forced firing
* ---------------------------------------------------------------------------

.include ip/cuyama.spice
.include benches/frontend.inc

VVIN    vin_src  0        {vdd}
RFORCE  force    vout     1k
IL      vout     0        {iload}

* One resting state for the toggle stage and both flying capacitors. The
* operating point does not converge at ss_cold without it.
.ic v(vout)=1.2 v(xdut.xphasegen.phi)=0
.ic v(xdut.xpower.ta)=1.2 v(xdut.xpower.ba)=0 v(xdut.xpower.tb)={vdd} v(xdut.xpower.bb)=1.2
.save v(vout)
* Steps are capped at 1 ns. With 5 ns steps between clock edges some runs
* stopped at the start of a clock ramp (design failures, section 5).
.tran 1n 1u 0 1n

* VOUT rises from 1.2 V towards its forced level (1.23 to 1.29 V over the
* corners in the run of 40308f6) with a time constant near 0.75 us (5 nF
* behind about 150 ohm). Every level lies above the starting point, so the
* lowest point of a window that opens before the output has settled sits
* below the settled one, and the figure errs low. Half a microsecond holds
* twenty fires, ten of each unit.
.meas tran vout_min  min v(vout) from=0.5u to=1u
.meas tran vout_mean avg v(vout) from=0.5u to=1u

* With no load at 3.6 V the output climbs to the overvoltage guard, which
* then holds FIRE_HV low over FORCE.
.meas tran vout_max  max v(vout)
.end
