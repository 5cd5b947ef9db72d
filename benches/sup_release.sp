sup_release: supervisor levels, release delay and forced fire below V_on
* ---------------------------------------------------------------------------
* sup_release.sp   Supervisor thresholds, release delay and preset
* ---------------------------------------------------------------------------

* ---- Supplies ----

vinm     vin_src  0        {vdd}
rin      vin_src  vin      0.5
vrefm    vref_src 0        0.96
rref     vref_src vref     10k
xcref    vref     0        cap_cmim  w=36.5u l=36.5u

* Slow rise to 1.2 V and fall to 0.5 V at 25 mV/us for the levels, then a
* rise at 1 V/us, the start-up slope, for the release delay.
voutm    vout     0        pwl(0 0  1u 0  49u 1.2  50u 1.2  78u 0.5  79u 0.5  79.7u 1.2  81u 1.2)

* ---- Device under test ----

vclk     clk_src  0        0
rclk     clk_src  clk      50
xdut     vin vout 0 clk fire vref clkp fire_hv rstn  lvlsh

* Latch starts on skip, so only the supervisor can make FIRE_HV high
.ic v(xdut.ln)=3 v(xdut.lp)=0

* ---- Loads ----

xfire    fire     0        vout  0    sg13g2_buf_1
xff1     q1 qn1   clkp     0     rstn  vout 0  sg13g2_dfrbp_1
xff2     q2 qn2   clkp     0     rstn  vout 0  sg13g2_dfrbp_1
xff3     q3 qn3   clkp     0     rstn  vout 0  sg13g2_dfrbp_1
xcstrobe clkp     0        cap_cmim  w=3.6u l=3.6u
xsn      samp     fire_hv  0     0    sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp      samp     fire_hv  vin   vin  sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- Measurements ----

.tran 1n 81u
.save v(vout) v(rstn) v(fire_hv)

.meas tran firehv_start_v    find v(fire_hv) at=0.5u
.meas tran t_rel             when v(rstn)=0.45 td=79u rise=1
.meas tran v_on_up           find v(vout) when v(rstn)=0.45 rise=1
.meas tran v_on_down         find v(vout) when v(rstn)=0.45 fall=1
.meas tran firehv_skip_vout  find v(vout) when v(fire_hv)='vdd/2' td=1u fall=1
.meas tran firehv_low_vout   find v(vout) when v(fire_hv)='vdd/2' td=50u rise=1
.meas tran hysteresis_mv     param='(v_on_up-v_on_down)*1e3'
.meas tran t_release_ns      param='(t_rel-79u-(v_on_up-0.5)*1e-6)*1e9'

.end
