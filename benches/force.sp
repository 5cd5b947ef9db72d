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
.tran 1n 1.7u 0 5n

* VOUT rises from 1.2 V towards its forced level (1.23 to 1.29 V over the
* corners in the run of 40308f6) with a time constant near 0.75 us (5 nF
* behind about 150 ohm), so the lowest point of the window lies near its
* start. Half a microsecond holds twenty fires, ten of each unit.
.meas tran vout_min  min v(vout) from=1.2u to=1.7u
.meas tran vout_mean avg v(vout) from=1.2u to=1.7u
.end
