force: converter with firing forced at every edge
* ---------------------------------------------------------------------------
* force.sp   Lowest output under forced firing
* ---------------------------------------------------------------------------

.include ip/cuyama.spice
.include benches/frontend.inc

VVIN    vin_src  0        {vdd}
RFORCE  force    vout     1k
IL      vout     0        {iload}

.ic v(vout)=1.2
.save v(vout)
.tran 1n 3u 0 5n

* Settled after about 1 us (output time constant 5 nF x 150 ohm).
.meas tran vout_min  min v(vout) from=1.5u to=3u
.meas tran vout_mean avg v(vout) from=1.5u to=3u
.end
