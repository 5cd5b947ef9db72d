* ---------------------------------------------------------------------------
* frontend.inc   Clock, reference and ammeters around the converter
* ---------------------------------------------------------------------------

* ---- Clock, 20 MHz, 50 ohm, 1 ns edges ----
* The benches that measure over fire intervals hand the period and the
* middle of the first edge to the measurement in their plan files.
.param tclk  = 50n
.param tedge = 10n
VCLK    clk_src  0        pulse(0 {vdd} {tedge} 1n 1n {tclk / 2 - 1n} {tclk})
RCLK    clk_src  clk      50

* ---- Reference through 10 kohm ----
* vref_shift stands in for a comparator offset: 0.8 mV of it moves the trip by
* 1 mV at the output. It is zero in every sign-off run.
.param vref_shift = 0
VVREF   vref_src 0        {0.96 + vref_shift}
RVREF   vref_src vref     10k

* ---- Input supply pin, 0.5 ohm ----
RVIN    vin_src  vin_amp  0.5
VAMIN   vin_amp  vin      0

* ---- Converter ----
XDUT    vin vout 0 clk vref force cuyama
