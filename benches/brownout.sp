brownout: converter pulled to 0.5 V during a skip run
* ---------------------------------------------------------------------------
* brownout.sp   Recovery from a brown-out during a skip run
* ---------------------------------------------------------------------------

.include ip/cuyama.spice
.include benches/frontend.inc

VVIN    vin_src  0        {vdd}
RFORCE  force    0        10k
IL      vout     0        0.1m

* 35 mA for 100 ns takes 3.5 nC from the output capacitor, about 0.7 V, while
* the loop is skipping at 0.1 mA. The supervisor must see VOUT fall through
* V_on, hold reset, preset the up-shifter to fire, and hand back to the loop.
IPULL   vout     0        pulse(0 35m 0.5u 10n 10n 100n 1)

* One resting state for the toggle stage and both flying capacitors. The
* operating point does not converge at ss_cold without it.
.ic v(vout)=1.2 v(xdut.xphasegen.phi)=0
.ic v(xdut.xpower.ta)=1.2 v(xdut.xpower.ba)=0 v(xdut.xpower.tb)={vdd} v(xdut.xpower.bb)=1.2
.save v(vout) v(xdut.rstn)
* Steps are capped at 1 ns. With 5 ns steps between clock edges some runs
* stopped at the start of a clock ramp (design failures, section 5).
.tran 1n 3u 0 1n

.control
run
meas tran vout_min   min v(vout) from=0.5u to=1u
meas tran t_low      when v(vout)=0.9 fall=1 from=0.5u
meas tran t_reset    when v(xdut.rstn)=0.3 fall=1 from=0.5u
meas tran t_back     when v(vout)=1.14 rise=1 from=0.62u
meas tran vout_peak  max v(vout) from=0.62u to=3u
meas tran vout_end   avg v(vout) from=2.5u to=3u
let t_recover_us = (t_back - 0.62e-6) * 1e6
print vout_min t_low t_reset t_recover_us vout_peak vout_end
.endc
.end
