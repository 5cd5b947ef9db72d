ov_guard: overvoltage level and guard delay with firing forced
* ---------------------------------------------------------------------------
* ov_guard.sp   Overvoltage guard level and delay, firing forced
* ---------------------------------------------------------------------------

* ---- Supplies ----

vinm     vin_src  0        {vdd}
rin      vin_src  vin      0.5
vrefm    vref_src 0        0.96
rref     vref_src vref     10k
xcref    vref     0        cap_cmim  w=36.5u l=36.5u
rreff    vref_src vreff    10k
xcreff   vreff    0        cap_cmim  w=36.5u l=36.5u

* Level: 0.1 V/us, slow against the comparator
voutm    vout     0        pwl(0 1.2  0.5u 1.2  4.5u 1.6  5u 1.6)

* Delay: 0.7 V/us, the forced climb at 3.6 V with no load
.param t_ramp=0.5u slope=0.7e6
voutfm   voutf    0        pwl(0 1.2  {t_ramp} 1.2  {t_ramp+0.4/slope} 1.6  5u 1.6)

* ---- Devices under test ----

vclk     clk_src  0        0
rclk     clk_src  clk      50
xdut     vin vout  0 clk fire  vref  clkp  fire_hv  rstn   lvlsh
xfast    vin voutf 0 clk firef vreff clkpf fire_hvf rstnf  lvlsh

* ---- Loads ----

* FIRE held high by a standard cell from VOUT
xfire    fire     vout     vout  0    sg13g2_buf_1
xff1     q1 qn1   clkp     0     rstn  vout 0  sg13g2_dfrbp_1
xcstrobe clkp     0        cap_cmim  w=3.6u l=3.6u
xsn      samp     fire_hv  0     0    sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp      samp     fire_hv  vin   vin  sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

xfiref   firef    voutf    voutf 0    sg13g2_buf_1
xff1f    q1f qn1f clkpf    0     rstnf voutf 0  sg13g2_dfrbp_1
xcstrobf clkpf    0        cap_cmim  w=3.6u l=3.6u
xsnf     sampf    fire_hvf 0     0    sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xspf     sampf    fire_hvf vin   vin  sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- Measurements ----

.tran 1n 5u
.save v(vout) v(fire_hv) v(voutf) v(fire_hvf) v(vreff) v(xfast.tap) v(xfast.ov)

.meas tran firehv_start_v  find v(fire_hv) at=0.4u
.meas tran v_ov            find v(vout) when v(fire_hv)='vdd/2' fall=1

* Guard path on the fast ramp, each part from the one before. The tap
* reaches VREF before VOUT reaches the level when the comparator trips above
* VREF, so tap_delay_ns can be negative.
.meas tran t_tap           when v(xfast.tap)=v(vreff) td={t_ramp} rise=1
.meas tran t_ov            when v(xfast.ov)='vdd/2' td={t_ramp} rise=1
.meas tran t_fire          when v(fire_hvf)='vdd/2' td={t_ramp} fall=1

.meas tran guard_delay_ns  param='(t_fire-t_ramp-(v_ov-1.2)/slope)*1e9'
.meas tran tap_delay_ns    param='(t_tap-t_ramp-(v_ov-1.2)/slope)*1e9'
.meas tran ovcmp_delay_ns  param='(t_ov-t_tap)*1e9'
.meas tran gate_delay_ns   param='(t_fire-t_ov)*1e9'

.end
