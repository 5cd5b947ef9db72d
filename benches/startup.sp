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
* VIN ramps up over 1 us. The four corners that finished the 3.5 us run of
* 40308f6 reached 1.14 V by 1.6 us and peaked at 1.227 to 1.241 V, the same
* peaks as the 2.5 us runs of 0b2dbda, which leaves them in view.
* Steps are capped at 1 ns. With 5 ns steps between clock edges some runs
* stopped at the start of a clock ramp (design failures, section 5).
.tran 1n 2.5u 0 1n

* Measured in the control block, where the results are vectors.
.control
run
meas tran t_up      when v(vout)=1.14 rise=1
meas tran vout_peak max  v(vout)
let t_up_us = t_up * 1e6
print t_up_us
.endc
.end
