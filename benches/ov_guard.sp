ov_guard: overvoltage level that holds FIRE_HV low over FIRE
* ---------------------------------------------------------------------------
* ov_guard.sp   Overvoltage guard level with firing forced
* ---------------------------------------------------------------------------

* ---- Supplies ----

vinm     vin_src  0        {vdd}
rin      vin_src  vin      0.5
vrefm    vref_src 0        0.96
rref     vref_src vref     10k
xcref    vref     0        cap_cmim  w=36.5u l=36.5u

* 0.1 V/us, slow against the comparator
voutm    vout     0        pwl(0 1.2  0.5u 1.2  4.5u 1.6  5u 1.6)

* ---- Device under test ----

vclk     clk_src  0        0
rclk     clk_src  clk      50
xdut     vin vout 0 clk fire vref clkp fire_hv rstn  lvlsh

* ---- Loads ----

* FIRE held high by a standard cell from VOUT
xfire    fire     vout     vout  0    sg13g2_buf_1
xff1     q1 qn1   clkp     0     rstn  vout 0  sg13g2_dfrbp_1
xcstrobe clkp     0        cap_cmim  w=3.6u l=3.6u
xsn      samp     fire_hv  0     0    sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp      samp     fire_hv  vin   vin  sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- Measurements ----

.tran 1n 5u
.save v(vout) v(fire_hv)

.meas tran firehv_start_v  find v(fire_hv) at=0.4u
.meas tran v_ov            find v(vout) when v(fire_hv)='vdd/2' fall=1

.end
