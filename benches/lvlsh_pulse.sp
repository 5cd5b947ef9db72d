lvlsh_pulse: strobe pulse width, FIRE_HV timing and static current
* ---------------------------------------------------------------------------
* lvlsh_pulse.sp   Strobe pulse, FIRE_HV timing and static current
* ---------------------------------------------------------------------------

* ---- Supplies ----

vinm     vin_src  0        {vdd}
rin      vin_src  vin      0.5
voutm    vout     0        {vcore}
vcell    vcell    0        {vcore}
vrefm    vref_src 0        0.96
rref     vref_src vref     10k
xcref    vref     0        cap_cmim  w=36.5u l=36.5u

* ---- Clock ----

* Four periods, then held low for the static current.
vclk     clk_src  0        pwl(0 0  5n 0  6n {vdd}  30n {vdd}  31n 0  55n 0  56n {vdd}
+                              80n {vdd}  81n 0  105n 0  106n {vdd}  130n {vdd}  131n 0
+                              155n 0  156n {vdd}  180n {vdd}  181n 0)
rclk     clk_src  clk      50

* ---- Device under test ----

xdut     vin vout 0 clk fire vref clkp fire_hv rstn  lvlsh

* Operating-point hints: released, latch on skip. Without them the initial
* transient point fails at some corners.
.nodeset v(xdut.rel)=3 v(xdut.rsth)=0 v(xdut.ln)=3 v(xdut.lp)=0

* ---- Loads ----

* Controller stand-in: FIRE toggles on each falling edge of CLKP.
vrst     rst      0        pwl(0 0  2n 0  2.5n {vcore})
xclkn    clkpn    clkp     vcell 0   sg13g2_inv_1
xtoggle  fire     firen    clkpn firen rst  vcell 0  sg13g2_dfrbp_1
xff1     q1 qn1   clkp     0     rstn  vcell 0  sg13g2_dfrbp_1
xff2     q2 qn2   clkp     0     rstn  vcell 0  sg13g2_dfrbp_1
xff3     q3 qn3   clkp     0     rstn  vcell 0  sg13g2_dfrbp_1
xff4     q4 qn4   clkp     0     rstn  vcell 0  sg13g2_dfrbp_1
xff5     q5 qn5   clkp     0     rstn  vcell 0  sg13g2_dfrbp_1
cwire    clkp     0        10f
xcstrobe clkp     0        cap_cmim  w=3.6u l=3.6u

* Phase generator sampling gate, about 10 fF
xsn      samp     fire_hv  0     0    sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp      samp     fire_hv  vin   vin  sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- Measurements ----

.tran 20p 500n
.save v(clk) v(clkp) v(fire_hv) i(vinm) i(voutm)

.meas tran te_rise     when v(clk)='vdd/2'      rise=3
.meas tran te_fall     when v(clk)='vdd/2'      fall=3
.meas tran tp_rise_up  when v(clkp)='vcore/2'   rise=5
.meas tran tp_rise_dn  when v(clkp)='vcore/2'   fall=5
.meas tran tp_fall_up  when v(clkp)='vcore/2'   rise=6
.meas tran tp_fall_dn  when v(clkp)='vcore/2'   fall=6
.meas tran fr_lo       when v(fire_hv)='0.1*vdd' td=104n cross=1
.meas tran fr_hi       when v(fire_hv)='0.9*vdd' td=104n cross=1
.meas tran ff_lo       when v(fire_hv)='0.1*vdd' td=129n cross=1
.meas tran ff_hi       when v(fire_hv)='0.9*vdd' td=129n cross=1
.meas tran ivin        avg i(vinm)  from=400n to=500n
.meas tran ivout       avg i(voutm) from=400n to=500n

.meas tran t_pulse_rise_ns param='(tp_rise_dn-tp_rise_up)*1e9'
.meas tran t_pulse_fall_ns param='(tp_fall_dn-tp_fall_up)*1e9'
.meas tran t_clkp_ns       param='max(tp_rise_up-te_rise, tp_fall_up-te_fall)*1e9'
.meas tran t_firehv_ns     param='max(max(fr_lo,fr_hi)-te_rise, max(ff_lo,ff_hi)-te_fall)*1e9'
.meas tran t_firehv_min_ns param='min(min(fr_lo,fr_hi)-te_rise, min(ff_lo,ff_hi)-te_fall)*1e9'
.meas tran i_vin_ua        param='-ivin*1e6'
.meas tran i_vout_ua       param='-ivout*1e6'
.meas tran i_static_ua     param='-(ivin+ivout)*1e6'

.end
