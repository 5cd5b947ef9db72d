step: converter under load steps between 0.1 and 1 mA
* ---------------------------------------------------------------------------
* step.sp   Output extremes under 0.1 to 1 mA load steps
* ---------------------------------------------------------------------------

.include ip/cuyama.spice
.include benches/frontend.inc

VVIN    vin_src  0        {vdd}
RFORCE  force    0        10k
IL      vout     0        pwl(0 1m 1u 1m 1.01u 0.1m 3.5u 0.1m 3.51u 1m 5.5u 1m)

.ic v(vout)=1.2
.save v(vout)
.tran 1n 5.5u 0 5n

.meas tran vout_low  min v(vout) from=0.5u to=5.5u
.meas tran vout_high max v(vout) from=0.5u to=5.5u
.control
run
let vout_ext = vout_low
print vout_ext
let vout_ext = vout_high
print vout_ext
.endc
.end
