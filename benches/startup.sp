startup: converter from 0 V into 1.2 kohm
* ---------------------------------------------------------------------------
* startup.sp   Start-up time and overshoot into a resistive load
* ---------------------------------------------------------------------------

.include ip/cuyama.spice
.include benches/frontend.inc

VVIN    vin_src  0        pwl(0 0 1u {vdd})
RFORCE  force    0        10k
RLOAD   vout     0        1.2k

.save v(vout)
* VIN ramps up over 1 us. The run stops 0.6 us after VOUT first reaches
* 1.14 V, or at 4 us if it never does. The peak of the handover came 104 to
* 307 ns after that crossing at the five corners (CI run of e4ce173), and
* every later maximum up to 1.2 us after it was lower at tt, ss_cold and
* ff_cold (runs of the working tree after 115463b, outside CI).
* Steps are capped at 1 ns. With 5 ns steps between clock edges some runs
* stopped at the start of a clock ramp (design failures, section 5).
.tran 1n 4u 0 1n

* Measured in the control block, where the results are vectors.
.control
stop when v(vout) > 1.14
run
let t_cross = time[length(time) - 1]
let t_end = t_cross + 0.6u
delete all
stop when time > $&t_end
resume
meas tran t_up      when v(vout)=1.14 rise=1
meas tran vout_peak max  v(vout)
let t_up_us = t_up * 1e6
print t_up_us
.endc
.end
